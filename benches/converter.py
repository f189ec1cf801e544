"""Whole converter on transistors with the logic co-simulated (command benches converter, lock).

    python3 benches/converter.py converter [N]   # from reset, a slow -1 dBFS sine, 128 conversions
    python3 benches/converter.py lock [N]        # fast mode, stim -1 / 0 / 1, 40 conversions
"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import converter as cv  # noqa: E402
from meas import wave  # noqa: E402

SO = os.path.join(ROOT, "build", "cosim", "ip_logic_cosim.so")
VR, VCM, VREFP, VREFN = 0.4, 0.6, 0.8, 0.4
TICKS = 16
R_SRC = 500.0          # ohm, the sensor's source impedance on INP and INN
R_REF = 10.0           # ohm, board reference output impedance, with 1 nF at the pin
T_RST = 2              # reset (and, in the lock run, EN) released after this many clock periods


def env(name):
    v = os.environ.get(name)
    if v is None or v == "":
        sys.exit(f"converter.py: {name} is not set (run through signoff)")
    return v


def stimulus(kind, fs, nconv):
    """Differential input as an ngspice source expression and its description."""
    a = 10 ** (-1 / 20) * VR                                # -1 dBFS
    if kind == "converter":
        f = fs / 128                                        # one period in the 128-conversion run
        return f"SIN(0 {a:.6f} {f:.6g} {{trst}})", f"-1 dBFS sine, {f:.6g} Hz (fs/128), from reset"
    stim = int(round(float(env("SIGNOFF_STIM"))))
    if stim in (-1, 1):
        code = 1 if stim < 0 else 1022                      # one LSB inside either end
        v = -VR + code * 2 * VR / 1023
        return f"DC {v:.9f}", f"DC at code {code}"
    if stim == 0:
        f = 20e3
        # starts at its peak at reset release: a sine with 90 degrees of phase
        return f"SIN(0 {a:.6f} {f:.6g} {{trst}} 0 90)", "-1 dBFS 20 kHz sine from its peak"
    sys.exit(f"converter.py: unknown stim {stim}")


def deck(kind, speed, nconv, vdd, vddd):
    fs = 1e6 if speed else 250e3
    tck = 1 / (fs * TICKS)
    src, what = stimulus(kind, fs, nconv)
    tstop = (T_RST + TICKS * (nconv + 1) + 2) * tck
    en = (f"PWL(0 0 {{trst}} 0 {{trst + 0.3n}} {{vddd}})" if kind == "lock" else "DC {vddd}")
    q = [f"q{j}" for j in range(8, -1, -1)]                         # flash, q8 first
    # logic side: digital nodes, d_ prefix; d_cosim takes each vector MSB first, ports in the order
    # of the generated outputs.h (dout_v_hi, then dout_v_lo)
    din = [f"d_q{j}" for j in range(8, -1, -1)] + ["d_en", "d_rstn", "d_clk"]
    dhi = ["d_lk", "d_dv", "d_do9", "d_do8"]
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
         "* ---- input: differential about VCM through the sensor's source impedance",
         f"VIND vind 0 {src}",
         f"BINP inp_s 0 V = {VCM} + 0.5*v(vind)", f"BINN inn_s 0 V = {VCM} - 0.5*v(vind)",
         f"RINP inp_s inp {R_SRC}", f"RINN inn_s inn {R_SRC}",
         "* ---- pins: EN, SPEED, RST_N and CLK at logic levels, the clock with 0.5 ns edges through 100 ohm",
         "VCLK clk_s 0 PULSE(0 {vddd} 0 0.5n 0.5n {tck/2 - 0.5n} {tck})", "RCLK clk_s clk 100",
         f"VEN en_s 0 {en}", "REN en_s en 1k",
         "VSPD speed 0 {speed*vdd}",
         "VRST rst_s 0 PWL(0 0 {trst} 0 {trst + 0.5n} {vddd})", "RRST rst_s rstn 100",
         "XCORE vdda 0 vrefp vrefn vcm inp inn en speed rstn p1n p1en p2 stb",
         "+ " + " ".join(f"dp{k}" for k in range(10)) + " " + " ".join(f"dn{k}" for k in range(10)),
         "+ " + " ".join(f"q{j}" for j in range(9)) + " adc_core",
         "* ---- the logic (ip_logic through its wrapper), bridges at vddd; an unknown bit reads low",
         "ABIN [" + " ".join(q + ["en", "rstn", "clk"]) + "] [" + " ".join(din) + "] ain",
         ".model ain adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p",
         "ADUT [" + " ".join(din) + "] [" + " ".join(dhi + dlo) + "] dut",
         f".model dut d_cosim simulation=\"{SO}\"",
         "ABOUT [" + " ".join(dhi + dlo) + "] [" + " ".join(ana[n] for n in dhi + dlo) + "] aout",
         ".model aout dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=0.3n t_fall=0.3n",
         ]
    save = (["v(inp_s)", "v(inn_s)", "v(xcore.p1e)", "v(xcore.vop)", "v(xcore.von)", "v(dv)", "v(lk)"]
            + [f"v(q{j})" for j in range(9)] + [f"v(dp{k})" for k in range(10)]
            + [f"v(do{k})" for k in range(10)]
            + ["v(vdda)", "i(vamdd)", "v(vrefp)", "i(vamrp)", "v(vrefn)", "i(vamrn)", "v(vcm)", "i(vamcm)"])
    L += [".save " + " ".join(save),
          f".tran 1n {tstop:.6g} 0 {tck / 12:.4g}",
          ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8", "run",
          "rusage totiter traniter tranpoints tranaccept tranrejects trantime",
          "wrdata waves.txt " + " ".join(save), ".endc", ".end"]
    return "\n".join(L) + "\n", tck


def main():
    kind = sys.argv[1] if len(sys.argv) > 1 else ""
    if kind not in ("converter", "lock"):
        sys.exit("usage: converter.py converter|lock")
    if not os.path.exists(SO):
        sys.exit(f"converter.py: the logic model {SO} is missing: run `make logic-so` first")
    vdd, vddd = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VDDD"))
    speed = int(round(float(env("SIGNOFF_SPEED")))) if kind == "converter" else 1
    nconv = 128 if kind == "converter" else 40
    if len(sys.argv) > 2:                                   # while designing: a shorter run
        nconv = int(sys.argv[2])
    run = env("SIGNOFF_DIR")
    text, tck = deck(kind, speed, nconv, vdd, vddd)
    with open(os.path.join(run, f"{kind}.sp"), "w") as f:
        f.write(text)
    with open(os.path.join(run, f"{kind}.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", f"{kind}.sp"], cwd=run, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    logtext = open(os.path.join(run, f"{kind}.log")).read().lower()
    if rc != 0 or "timestep too small" in logtext or "simulation(s) aborted" in logtext:
        sys.exit(f"converter.py: ngspice failed (exit {rc}); see {run}/{kind}.log")
    figures(kind, os.path.join(run, "waves.txt"), tck, vddd, nconv)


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
    print(f"false_locked = {cv.false_locks(locked, dout, x)}")
    if kind == "lock":
        k = cv.first_good(dout, x, over | ~dvalid, under)
        if k is None:
            sys.exit("converter.py: the last conversion is not in range and within 12 LSB: no lock")
        print(f"conversions = {k + 1}")
        return
    k_lock = cv.lock_index(locked, dvalid)
    e, k_worst = cv.err_max(dout, x, k_lock)
    print(f"lock_conversion = {k_lock + 1}")
    print(f"err_max_lsb = {e:.4f}")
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


if __name__ == "__main__":
    main()
