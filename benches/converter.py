"""Whole converter on transistors with the logic co-simulated (command benches converter, lock).

    python3 benches/converter.py converter   # from reset, a slow -1 dBFS sine, 128 conversions
    python3 benches/converter.py lock        # fast mode, stim -1 / 0 / 1, 40 conversions
Options: --conversions N (a shorter run), --tight (step control of the first runs), --dbfs L.
"""
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import converter as cv  # noqa: E402
from meas import wave  # noqa: E402
from model import adc  # noqa: E402
from model import logic_ref  # noqa: E402
from model.scale import CODES, TICKS, VCM, VR, VREFN, VREFP  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "benches"))
import benchrun  # noqa: E402
import blocks  # noqa: E402

SO = os.path.join(ROOT, "build", "cosim", "ip_logic_cosim.so")
R_SRC = 500.0          # ohm, the sensor's source impedance on INP and INN
R_REF = 10.0           # ohm, board reference output impedance, with 1 nF at the pin
T_RST = 2              # reset (and, in the lock run, EN) released after this many clock periods
# Step control. trtol stays at ngspice's 1 for XSPICE decks: with 7 (xtrtol) a step grew across
# the comparators' regeneration, Newton ran off, PSP returned NaN and the NaN stopped the run
# (Design failures, 'Timestep too small was a NaN'). reltol 1e-3 is ngspice's default; the
# header sets 1e-4. A run that stops is run again from t = 0 on the next set-up (another time
# grid, then reltol 1e-4, then TIGHT), since ngspice's resume restarts the analysis anyway.
STEP = {"edge": 4e-9, "max_ticks": 1 / 12, "reltol": 1e-3, "xtrtol": None, "delay": 0.5e-9}
STEP_B = dict(STEP, max_ticks=1 / 11)
STEP_R4 = dict(STEP, reltol=None)
TIGHT = {"edge": 0.5e-9, "max_ticks": 1 / 12, "reltol": None, "xtrtol": None, "delay": 0.5e-9}
SETUPS = (("step", STEP), ("step_b", STEP_B), ("step_r4", STEP_R4), ("tight", TIGHT))


def env(name):
    try:
        return benchrun.env(name)
    except benchrun.BenchError as e:
        sys.exit(f"converter.py: {e}")


def stimulus(kind, fs, nconv, dbfs=-1.0):
    """Differential input as an ngspice source expression and its description."""
    a = 10 ** (dbfs / 20) * VR
    if kind == "converter":
        f = fs / 128                                        # one period in the 128-conversion run
        return f"SIN(0 {a:.6f} {f:.6g} {{trst}})", f"{dbfs:g} dBFS sine, {f:.6g} Hz (fs/128), from reset"
    if kind == "startup":
        return "DC 0", "mid-scale DC (code 511.5), EN and reset rising together"
    stim = int(round(float(env("SIGNOFF_STIM"))))
    if stim in (-1, 1):
        code = 1 if stim < 0 else 1022                      # one LSB inside either end
        v = -VR + code * 2 * VR / CODES
        return f"DC {v:.9f}", f"DC at code {code}"
    if stim == 0:
        f = 20e3
        a = 10 ** (-1 / 20) * VR                            # -1 dBFS, starts at its peak at reset
        # release: a sine with 90 degrees of phase
        return f"SIN(0 {a:.6f} {f:.6g} {{trst}} 0 90)", "-1 dBFS 20 kHz sine from its peak"
    sys.exit(f"converter.py: unknown stim {stim}")


def input_cm():
    """Input common mode, V: VCM unless a row sets vicm (review case S3: VCM +- 0.1 V)."""
    v = os.environ.get("SIGNOFF_VICM")
    return VCM if v is None or v == "" else float(v)


def t_stop(nconv, tck):
    """End of the run, s, as the deck writes it: reset, one conversion more than read, two ticks."""
    return float(f"{(T_RST + TICKS * (nconv + 1) + 2) * tck:.6g}")


def deck(kind, speed, nconv, vdd, vddd, step=STEP, dbfs=-1.0):
    fs = 1e6 if speed else 250e3
    vicm = input_cm()
    tck = 1 / (fs * TICKS)
    src, what = stimulus(kind, fs, nconv, dbfs)
    tstop = t_stop(nconv, tck)
    en = (f"PWL(0 0 {{trst}} 0 {{trst + 0.3n}} {{vddd}})" if kind in ("lock", "startup") else "DC {vddd}")
    q = [f"q{j}" for j in range(8, -1, -1)]                         # flash, q8 first
    # logic side: digital nodes, d_ prefix; d_cosim takes each vector MSB first, ports in the order
    # of the generated outputs.h (dout_v_hi, then dout_v_lo)
    din = [f"d_q{j}" for j in range(8, -1, -1)] + ["d_en", "d_rstn", "d_clk"]
    dhi = ["d_ovr", "d_lk", "d_dv", "d_do9", "d_do8"]
    dlo = ([f"d_do{k}" for k in range(7, -1, -1)] + [f"d_dn{k}" for k in range(9, -1, -1)]
           + [f"d_dp{k}" for k in range(9, -1, -1)] + ["d_stb", "d_p2", "d_p1en", "d_p1n"])
    ana = {n: n[2:] for n in dhi + dlo}                              # analog side of each bridge
    L = [f"initpredict {kind}: transistors with the logic co-simulated; {what}",
         f".include {env('SIGNOFF_HEADER')}",
         f".include {env('SIGNOFF_NETLIST')}",
         f".include {os.path.join(ROOT, 'spice', 'adc_core.spice')}",
         f".param tck={tck:.6g} trst={{{T_RST}*tck + 0.25*tck}}",
         f".param speed={speed}",
         "* ---- supply and board references (ammeters at the IP's pins give the power into it)",
         "VDDS vdds 0 {vdd}", "RDD vdds vddb 0.5", "VAMDD vddb vdda 0",
         f"VRPS vrps 0 {VREFP}", f"RRP vrps vrpb {R_REF}", "CRP vrpb 0 1n", "VAMRP vrpb vrefp 0",
         f"VRNS vrns 0 {VREFN}", f"RRN vrns vrnb {R_REF}", "CRN vrnb 0 1n", "VAMRN vrnb vrefn 0",
         f"VCMS vcms 0 {VCM}", f"RCM vcms vcmb {R_REF}", "CCM vcmb 0 1n", "VAMCM vcmb vcm 0",
         f"* ---- input: differential about {vicm} V through the sensor's source impedance",
         f"VIND vind 0 {src}",
         f"BINP inp_s 0 V = {vicm} + 0.5*v(vind)", f"BINN inn_s 0 V = {vicm} - 0.5*v(vind)",
         f"RINP inp_s inp {R_SRC}", f"RINN inn_s inn {R_SRC}",
         f"* ---- pins: EN, SPEED, RST_N and CLK at logic levels, the clock with {step['edge']*1e9:g} ns edges through 100 ohm",
         "VCLK clk_s 0 PULSE(0 {{vddd}} 0 {e:.3g} {e:.3g} {{tck/2 - {e:.3g}}} {{tck}})".format(e=step["edge"]),
         "RCLK clk_s clk 100",
         # Each clock edge's end is also a breakpoint of a source of its own, as ngspice loses a
         # PULSE's next corner when a step lands an ulp before the edge (Design failures,
         # 'Timestep too small at a PULSE edge'); the strobe rises 1.5 ns before the falling ramp ends.
         "VCLKK clkk 0 PULSE(0 1 {e:.3g} {e:.3g} {e:.3g} {{tck/2 - {e:.3g}}} {{tck}})".format(e=step["edge"]),
         f"VEN en_s 0 {en}", "REN en_s en 1k",
         "VSPD speed 0 {speed*vdd}",
         "VRST rst_s 0 PWL(0 0 {trst} 0 {trst + 0.5n} {vddd})", "RRST rst_s rstn 100",
         "XCORE vdda 0 vrefp vrefn vcm inp inn en speed rstn p1n p1en p2 stb",
         "+ " + " ".join(f"dp{k}" for k in range(10)) + " " + " ".join(f"dn{k}" for k in range(10)),
         "+ " + " ".join(f"q{j}" for j in range(9)) + " adc_core",
         "* ---- the logic (ip_logic through its wrapper), bridges at vddd; an unknown bit reads low",
         "ABIN [" + " ".join(q + ["en", "rstn", "clk"]) + "] [" + " ".join(din) + "] ain",
         # one threshold at half the logic's supply: with CMOS levels (0.3 and 0.7, UNKNOWN between)
         # runs stopped as the nine Q nodes crossed 0.3 together (Design failures, 'Timestep too small')
         ".model ain adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p",
         "ADUT [" + " ".join(din) + "] [" + " ".join(dhi + dlo) + "] dut",
         f".model dut d_cosim simulation=\"{SO}\" delay={step['delay']:g}",
         "ABOUT [" + " ".join(dhi + dlo) + "] [" + " ".join(ana[n] for n in dhi + dlo) + "] aout",
         ".model aout dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=0.3n t_fall=0.3n",
         ]
    save = (["v(inp_s)", "v(inn_s)", "v(xcore.p1e)", "v(xcore.vop)", "v(xcore.von)", "v(dv)", "v(lk)"]
            + [f"v(q{j})" for j in range(9)] + [f"v(dp{k})" for k in range(10)]
            + [f"v(do{k})" for k in range(10)]
            + ["v(vdda)", "i(vamdd)", "v(vrefp)", "i(vamrp)", "v(vrefn)", "i(vamrn)", "v(vcm)", "i(vamcm)"])
    L += [".save " + " ".join(save),
          *([f".options reltol={step['reltol']:g}"] if step["reltol"] else []),
          f".tran 1n {tstop:.6g} 0 {tck * step['max_ticks']:.4g}",
          ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
          *([f"set xtrtol={step['xtrtol']}"] if step["xtrtol"] else []), "run",
          "rusage totiter traniter tranpoints tranaccept tranrejects trantime",
          "wrdata waves.txt " + " ".join(save), ".endc", ".end"]
    return "\n".join(L) + "\n", tck


def last_time(path):
    """Time of the last row of a wrdata file (0 if it has none)."""
    last = b""
    with open(path, "rb") as f:
        for line in f:
            if line.strip():
                last = line
    try:
        return float(last.split()[0])
    except (IndexError, ValueError):
        return 0.0


def ended_short(t_last, t_end):
    """None if the waves reach t_end; else what went wrong."""
    return None if t_last >= t_end else f"the run ended at {t_last:.6g} s, before {t_end:.6g} s"


def main():
    ap = argparse.ArgumentParser(description="initpredict converter and lock benches")
    ap.add_argument("kind", choices=("converter", "lock", "startup"))
    ap.add_argument("--conversions", type=int, help="a shorter run, while designing")
    ap.add_argument("--tight", action="store_true", help="the tight step control (make tolerance)")
    ap.add_argument("--dbfs", type=float, default=-1.0, help="converter: the sine's level")
    a = ap.parse_args()
    kind = a.kind
    if not os.path.exists(SO):
        sys.exit(f"converter.py: the logic model {SO} is missing: run `make logic-so` first")
    vdd, vddd = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VDDD"))
    speed = int(round(float(env("SIGNOFF_SPEED")))) if kind in ("converter", "startup") else 1
    nconv = a.conversions or {"converter": 128, "lock": 40, "startup": logic_ref.HOLDOFF + 1}[kind]
    run = env("SIGNOFF_DIR")
    setups = [("tight", TIGHT)] if a.tight else SETUPS
    for reruns, (name, step) in enumerate(setups):
        tck, waves, wrong = simulate(run, kind, name, step, speed, nconv, vdd, vddd, a.dbfs)
        if not wrong:
            break
        print(f"converter.py: {name} set-up: {wrong}", file=sys.stderr)
    if wrong:
        sys.exit(f"converter.py: {wrong}; see {run}/{kind}_*.log")
    # reruns: 0 when STEP ran through, 1 STEP_B, 2 STEP_R4, 3 TIGHT; each costs the stopped run
    # and one more
    print(f"reruns = {reruns}")
    figures(kind, waves, tck, vddd, nconv)


def simulate(run, kind, name, step, speed, nconv, vdd, vddd, dbfs):
    """One ngspice run of the deck: (tck, waves path, None or the stop). Any other failure exits."""
    text, tck = deck(kind, speed, nconv, vdd, vddd, step, dbfs)
    waves = os.path.join(run, "waves.txt")
    if os.path.exists(waves):
        os.remove(waves)
    try:
        benchrun.ngspice(run, f"{kind}_{name}", text)
    except benchrun.Stopped as e:
        return tck, waves, str(e)
    except benchrun.BenchError as e:
        sys.exit(f"converter.py: {e}")
    if not os.path.exists(waves):
        sys.exit(f"converter.py: {kind}_{name} wrote no waves.txt")
    # ngspice may end its last step short of tstop (by up to its least breakpoint gap): half a
    # tick before tstop counts as the end, and nothing is read there
    t_end = t_stop(nconv, tck) - tck / 2
    return tck, waves, ended_short(last_time(waves), t_end)


def figures(kind, path, tck, vddd, nconv):
    w = wave.read_wrdata(path, need=["v(xcore.p1e)", "v(dv)"])
    t = w["time"]
    half = vddd / 2
    ts = wave.falling_edges(t, w["v(xcore.p1e)"], half)          # sampling instants
    # conversion k: sampled at ts[k] (tick 6.5); D read at tick 11.5, residue just before the strobe
    # (tick 14.4), flash latches at tick 15.75, DOUT / DVALID / LOCKED at tick 17 (next conversion)
    ts = ts[ts + 10.6 * tck < t[-1]]
    if ts.size < nconv - 2:
        sys.exit(f"converter.py: {ts.size} conversions found, {nconv} expected: the run stopped early "
                 "or the phases do not run")
    vin = wave.at(t, w["v(inp_s)"] - w["v(inn_s)"], ts)
    x = cv.code_of(vin)
    p = cv.bits_to_int([wave.at(t, w[f"v(dp{k})"], ts + 5 * tck) for k in range(10)], half)
    vres = wave.at(t, w["v(xcore.vop)"] - w["v(xcore.von)"], ts + 7.9 * tck)
    q = [wave.at(t, w[f"v(q{j})"], ts + 9.25 * tck) > half for j in range(9)]
    c = sum(q[j].astype(int) for j in range(1, 8))
    over, under = q[8], ~q[0]
    tr = ts + 10.5 * tck
    dout = cv.bits_to_int([wave.at(t, w[f"v(do{k})"], tr) for k in range(10)], half)
    dvalid = wave.at(t, w["v(dv)"], tr) > half
    locked = wave.at(t, w["v(lk)"], tr) > half
    print(f"conversions_seen = {ts.size}")
    if kind == "startup":
        startup(t, w, ts, tck)
        return
    print(f"false_locked = {cv.false_locks(locked, dout, x)}")
    if kind == "lock":
        k = cv.first_good(dout, x, over | ~dvalid, under)
        if k is None:
            sys.exit("converter.py: the last conversion is not in range and within 12 LSB: no lock")
        print(f"conversions = {k + 1}")
        return
    # tracking from the first lock to the end: a later loss of lock counts
    k_lock = cv.first_lock(locked, dvalid)
    e, k_worst = cv.err_max(dout, x, k_lock)
    print(f"lock_conversion = {k_lock + 1}")
    print(f"err_max_lsb = {e:.4f}")
    print(f"lost_after_lock = {cv.lost_after_lock(locked, dvalid, dout, x, k_lock)}")
    print(f"err_worst_conversion = {k_worst + 1}")
    b = cv.budget(x, p, c, vres, k_lock)
    for name, val in b.items():
        print(f"budget_{name} = {val:.4f}" if isinstance(val, float) else f"budget_{name} = {val}")
    # an ammeter's branch current runs from its + node (board side) to its - node (the pin): into the IP
    pins = [(w["v(vdda)"], w["i(vamdd)"]), (w["v(vrefp)"], w["i(vamrp)"]),
            (w["v(vrefn)"], w["i(vamrn)"]), (w["v(vcm)"], w["i(vamcm)"])]
    # over the tracking run: whole conversions from the lock to the last one seen
    p_w = cv.mean_power(t, pins, ts[k_lock] - 6.5 * tck, ts[-1] - 6.5 * tck)
    print(f"p_analog_uw = {p_w * 1e6:.4f}")
    for name, (v, i) in zip(("vdda", "vrefp", "vrefn", "vcm"), pins):
        print(f"p_{name}_uw = {cv.mean_power(t, [(v, i)], ts[k_lock] - 6.5 * tck, ts[-1] - 6.5 * tck) * 1e6:.4f}")
    agree(x, p, dout, vres, locked & dvalid)


def agree(x, d, dout, vres, ok_tr):
    """The model on the same input from reset, its parameters from the block runs at this corner,
    over the window from the later of the two first locks (at least cv.AGREE_MIN conversions, both
    locked throughout): agree_db compares the RMS reconstruction errors, agree_d_share counts the
    conversions whose prediction D the model repeats (it sees the thresholds through the loop), and
    agree_residue_lsb compares the residue at the strobe on the transistors' own input and D (it sees
    the DAC, the gain and the settling). A block run or window that fails leaves all three
    unprinted, so their rows fail while the transistor figures stand."""
    run, speed = env("SIGNOFF_DIR"), int(round(float(env("SIGNOFF_SPEED"))))
    try:
        params, _ = blocks.parameters(run, speed, env("SIGNOFF_CORNER"), None)
        m = adc.run(params, x, noise=False)
        first = cv.agree_window(ok_tr, m.locked & m.dvalid)
        e_tr = adc.rms_error(dout, x, first, x.size)
        e_model = adc.rms_error(m.dout, x, first, x.size)
        a = adc.agree_db(params, x, dout, first, x.size)
        share = cv.d_share(m.d, d, first)
        res_err = adc.residue_error_lsb(params, x, d, vres, first)
    except (blocks.BlockError, adc.ParamsError, adc.ModelError, cv.MeasureError) as e:
        print(f"converter.py: no agree_db: {e}", file=sys.stderr)
        return
    print(f"rms_err_lsb = {e_tr:.4f}")
    print(f"model_rms_err_lsb = {e_model:.4f}")
    print(f"model_lock_conversion = {int(np.argmax(m.locked & m.dvalid)) + 1}")
    print(f"agree_from_conversion = {first + 1}")
    print(f"agree_conversions = {x.size - first}")
    print(f"agree_d_share = {share:.4f}")
    print(f"agree_residue_lsb = {res_err:.4f}")
    print(f"agree_db = {a:.4f}")
    print(f"flash_reruns = {blocks.RERUNS}")


def settled_from(x, tol):
    """First index from which x stays within tol of its last value."""
    bad = np.nonzero(np.abs(np.asarray(x) - x[-1]) > tol)[0]
    return 0 if bad.size == 0 else int(bad[-1]) + 1


def startup(t, w, ts, tck):
    """Start-up of bias and CMFB from EN and reset rising together, at mid-scale: the OTA outputs
    just before each strobe of the hold-off (the prediction stays at 512, so the residue is the
    offset alone) against the last held conversion's, and the first conversion from which both
    stay within a quarter of an LSB (differential, 8 x 0.25 LSB at the output) and 10 mV (common
    mode). The hold-off (Design review, S2) is set from this at every corner, with margin."""
    n = logic_ref.HOLDOFF
    if ts.size < n:
        sys.exit(f"converter.py: {ts.size} conversions seen, the hold-off has {n}")
    vop = wave.at(t, w["v(xcore.vop)"], ts[:n] + 7.9 * tck)
    von = wave.at(t, w["v(xcore.von)"], ts[:n] + 7.9 * tck)
    dif, cm = vop - von, (vop + von) / 2
    k_d = settled_from(dif, 8 * 0.25 * cv.lsb_v())
    k_cm = settled_from(cm, 0.010)
    print(f"holdoff = {n}")
    print(f"out_cm_first_mv = {cm[0] * 1e3:.1f}")
    print(f"out_cm_held_mv = {cm[-1] * 1e3:.1f}")
    print(f"out_diff_held_mv = {dif[-1] * 1e3:.3f}")
    print(f"diff_conversions = {k_d + 1}")
    print(f"cm_conversions = {k_cm + 1}")
    print(f"startup_conversions = {max(k_d, k_cm) + 1}")


if __name__ == "__main__":
    main()
