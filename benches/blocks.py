"""Block runs that set the model's parameters at one corner and sample (benches model and converter)."""
import json
import math
import os
import shutil
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import flash  # noqa: E402
from meas import settle  # noqa: E402
from meas import wave  # noqa: E402
from model.scale import GAIN, LSB_V, TICKS, VR  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "benches"))
import benchrun  # noqa: E402

T_AMP_TICKS = 7                 # P2 rises at tick 7.5, STB at 14.5
NOISE_NOTE = ("estimate from .noise: the sampled input's noise (each bit's plate to its summing node, "
              "as the array weighs it) in phase 1 with RSTN high and CMC held as in ota_loop, from "
              "1 Hz to 100 GHz, and in quadrature the amplification phase's (D = 512) output noise "
              f"from 10 kHz to 100 GHz divided by the residue gain of {GAIN:g}; the flicker below fs "
              "that autozero removes is counted too; ngspice's devices are silent in transient")

# flash searches: each probes one comparator a conversion, moving its residue against each
# decision by step0, step0/2, ... Thresholds lie within 0.5 LSB of nominal at every corner with a
# sigma of about 1 LSB, so the first pass spans 5.25 LSB; a comparator found outside it gets a
# second pass over the whole range.
NARROW = (3.0, 3)               # step0 (LSB), probes: 0.75 LSB last step
WIDE = (24.0, 6)                # 47.25 LSB either side, both senses
EDGE = 2e-9                     # phase and strobe edges
RERUNS = 0                      # searches run again after a stop
# (integration, reltol, largest step in ticks, probe offset in LSB). Gear first: with the enlarged
# comparator latch, trap read every threshold but one 25 mV high at ff_hot in low power, where gear
# read them as the converter's own decisions do (Design failures, 'Flash thresholds off under
# trap'). Gear alone stopped on every set-up in two mismatch samples at tt that ran on trap, so the
# earlier trap and gear set-ups follow, then gear at a third probe offset. A search that stops runs
# again with the next set-up, and a stop on the last one fails the run (Design failures,
# 'Timestep too small at a PULSE edge').
SEARCH_SETUPS = (("gear", 1e-3, 1 / 10, 0.0), ("trap", 1e-3, 1 / 10, 0.0),
                 ("gear", 1e-3, 1 / 10, 0.33), ("trap", 1e-4, 1 / 10, 0.33),
                 ("gear", 1e-4, 1 / 10, 0.67), ("gear", 1e-3, 1 / 10, 0.67))


# a failed block run, and a stop, as every bench raises them
BlockError = benchrun.BenchError
Stopped = benchrun.Stopped
env = benchrun.env
tick_s = benchrun.tick_s
printed = benchrun.printed


def body_of(path):
    """A bench deck without its title line, with $ROOT filled in."""
    with open(path) as f:
        lines = f.read().split("\n")
    return "\n".join(lines[1:]).replace("$ROOT", ROOT)


def ngspice(run, name, title, body):
    """Runs one deck in the run folder: the log's text. A failed run raises BlockError."""
    return benchrun.ngspice(run, name, "\n".join(benchrun.head(title) + [body]))


# ---- DAC: bit weights of the extracted array, both sides' mean
def dac_weights(run):
    log = ngspice(run, "array", "array: bit weights of the drawn DAC array",
                  body_of(os.path.join(ROOT, "benches", "array.sp")))
    wp = printed(log, [f"wp{k}" for k in range(10)], "array")
    wn = printed(log, [f"wn{k}" for k in range(10)], "array")
    return [0.5 * (a + b) for a, b in zip(wp, wn)]


# ---- flash: thresholds on the OTA's own output, all nine strobed together; and from the same
# conversions the residue amplifier's gain (final output against residue) and settling (the
# largest residues)
def search_deck(searches, step0, nprobe, method, reltol, tmax_ticks, offset=0.0):
    """flash.sp's searches, (comparator, inverted) each, one a conversion in turn. An inverted
    search moves with the decision, for a comparator whose inputs are crossed."""
    n = len(searches)
    if n < 1 or nprobe < 1 or not step0 > 0:
        raise BlockError(f"flash: no search ({n} searches, {nprobe} probes, step {step0})")
    p = [".param tick = {speed > 0.5 ? 62.5n : 250n}", ".param tconv = {16*tick}",
         f".param tr = {EDGE:.3g}",
         f".param vr = {VR:g}", f".param lsb = {LSB_V:.12g}",
         "VDD vdda 0 {vdd}",
         "VRPS vrps 0 0.8", "RRP vrps vrefp 10", "CRP vrefp 0 1n",
         "VRNS vrns 0 0.4", "RRN vrns vrefn 10", "CRN vrefn 0 1n",
         "VCMS vcms 0 0.6", "RCM vcms vcm 10", "CCM vcm 0 1n"]
    # bench-side search states, one a comparator: probe m of search i is conversion 1 + n m + i.
    # SEL puts the state on the input from tick 15.5 of the conversion before; W moves the state by
    # step0/2^m against the decision over ticks 15..15.5 of the probe's own conversion, after STB
    # and before P1E clears Q. Their edges fall on the edges of STB and P2, so they add no time
    # points of their own. Q is latched through W: tanh over 30 mV gives the same state as a sign,
    # and no source jumps with v(q).
    for i, (j, inv) in enumerate(searches):
        w = " ".join(f"{{{2 + i + n * m}*tconv - tick}} 0 {{{2 + i + n * m}*tconv - tick + tr}} "
                     f"{step0 / 2 ** m:g} {{{2 + i + n * m}*tconv - 0.5*tick}} {step0 / 2 ** m:g} "
                     f"{{{2 + i + n * m}*tconv - 0.5*tick + tr}} 0" for m in range(nprobe))
        p += [f"VSEL{i} sel{i} 0 PULSE(0 1 {{{1 + i}*tconv - 0.5*tick}} {{tr}} {{tr}} {{tconv - tr}} "
              f"{{{n}*tconv}})",
              f"VW{i} w{i} 0 PWL(0 0 {w})",
              f"CS{i} st{i} 0 1", f"RS{i} st{i} 0 1e12",
              f"BU{i} 0 st{i} I = v(w{i})*{-1 if inv else 1}*tanh((vdd/2 - v(q{j}))/0.03)/(0.5*tick)"]
    # each search's state st starts at 0 and r adds its start: an .ic on st was scaled with the
    # supplies where ngspice fell back to a transient operating point (ss_cold, CI run of feb6931)
    start = [flash.nominal_lsb(j) + offset for j, _ in searches]
    p += ["BR r 0 V = " + " + ".join(f"v(sel{i})*({start[i]:g} + v(st{i}))" for i in range(n)),
          "BINP inps 0 V = 0.6 + 0.5*(-vr + (512 + v(r))*lsb)",
          "BINN inns 0 V = 0.6 - 0.5*(-vr + (512 + v(r))*lsb)",
          "RINP inps inp 500", "RINN inns inn 500",
          "VEN en 0 {vddd}", "VSPD speed 0 {speed*vddd}",
          "VRST rstn 0 PWL(0 0 {tconv + tick} 0 {tconv + tick + tr} {vddd})",
          "VP1  p1nd  0 PULSE(0 {vddd} {tconv + 7*tick} {tr} {tr} {9*tick - tr} {tconv})",
          "VP1E p1end 0 PULSE(0 {vddd} {tconv + 6.5*tick} {tr} {tr} {10*tick - tr} {tconv})",
          "VP2  p2d   0 PULSE(0 {vddd} {tconv + 7.5*tick} {tr} {tr} {8*tick - tr} {tconv})",
          "VSTB stbd  0 PULSE(0 {vddd} {tconv + 14.5*tick} {tr} {tr} {0.5*tick - tr} {tconv})",
          # Each edge's end is also a breakpoint of a source of its own, as ngspice loses a PULSE's
          # next corner when a step lands an ulp before the edge (Design failures, 'Timestep too
          # small at a PULSE edge').
          "VP1K  p1k  0 PULSE(0 1 {tconv + 7*tick + tr} {tr} {tr} {9*tick - tr} {tconv})",
          "VP1EK p1ek 0 PULSE(0 1 {tconv + 6.5*tick + tr} {tr} {tr} {10*tick - tr} {tconv})",
          "VP2K  p2k  0 PULSE(0 1 {tconv + 7.5*tick + tr} {tr} {tr} {8*tick - tr} {tconv})",
          "VSTBK stbk 0 PULSE(0 1 {tconv + 14.5*tick + tr} {tr} {tr} {0.5*tick - tr} {tconv})",
          "VZERO zero 0 0",
          # D = 512
          "XCORE vdda 0 vrefp vrefn vcm inp inn en speed rstn p1nd p1end p2d stbd",
          "+ zero zero zero zero zero zero zero zero zero p2d",
          "+ p2d p2d p2d p2d p2d p2d p2d p2d p2d zero",
          "+ q0 q1 q2 q3 q4 q5 q6 q7 q8 adc_core",
          f".include {os.path.join(ROOT, 'spice', 'adc_core.spice')}"]
    save = ("v(p2d) v(r) v(xcore.vop) v(xcore.von) v(stbd) "
            + " ".join(f"v(q{j})" for j in range(flash.N)))
    p += [f".save {save}", f".options method={method} reltol={reltol:g}",
          f".tran 1n {{{1 + n * nprobe}*tconv}} 0 {{tick*{tmax_ticks:.6g}}}",
          ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8", "run",
          "rusage all", f"wrdata {{name}}.txt {save}", ".endc", ".end"]
    return "\n".join(p)


def search(run, name, searches, step0, nprobe):
    """{(comparator, inverted): row of meas.flash.thresholds}, and the probes. An inverted search's
    row is found with its decisions negated."""
    global RERUNS
    for k, setup in enumerate(SEARCH_SETUPS):
        try:
            ngspice(run, name, "flash: threshold searches, whole analog core",
                    search_deck(searches, step0, nprobe, *setup).replace("{name}", name))
            break
        except Stopped as e:
            shutil.copy(os.path.join(run, f"{name}.log"), os.path.join(run, f"{name}_stopped{k}.log"))
            if k == len(SEARCH_SETUPS) - 1:
                raise
            RERUNS += 1
            print(f"blocks.py: {e}; runs again with set-up {SEARCH_SETUPS[k + 1]}", file=sys.stderr)
    path = os.path.join(run, f"{name}.txt")
    order = [j for j, _ in searches]
    try:
        comp, r, vod, q = pr = flash.probes(path, order)
        turn = np.arange(r.size) % len(searches)
        rows = {}
        for i, (j, inv) in enumerate(searches):
            sel = turn == i
            rows[(j, inv)] = flash.thresholds(comp[sel], r[sel], vod[sel], q[sel] != inv)[j]
    except (flash.FlashError, wave.WaveError) as e:
        raise BlockError(f"{name}: {e}")
    return rows, pr


def flash_search(run):
    """Thresholds (mV at the OTA output, LSB at the input) and senses of the nine comparators, and
    the amplifier's gain at the strobe and settling time."""
    rows, (comp, r, vod, q) = search(run, "flash", [(j, False) for j in range(flash.N)], *NARROW)
    found = {j: (x, False) for (j, _), x in rows.items() if x["status"] == "ok"}
    out = [j for j in range(flash.N) if j not in found]
    if out:
        wide, _ = search(run, "flash_wide", [(j, inv) for j in out for inv in (False, True)], *WIDE)
        for j in out:
            ok = [inv for inv in (False, True) if wide[(j, inv)]["status"] == "ok"]
            if len(ok) == 1:
                found[j] = (wide[(j, ok[0])], ok[0])
    bad = [f"q{j} {rows[(j, False)]['status']}" for j in range(flash.N) if j not in found]
    if bad:
        raise BlockError("flash: " + "; ".join(bad))
    path = os.path.join(run, "flash.txt")
    try:
        w = wave.read_wrdata(path, need=("v(p2d)", "v(stbd)", "v(xcore.vop)", "v(xcore.von)"))
        spans = settle.windows(w["time"], w["v(p2d)"], w["v(stbd)"])
        if len(spans) != r.size:
            raise BlockError(f"flash: {len(spans)} amplifications for {r.size} probes")
        vd = w["v(xcore.vop)"] - w["v(xcore.von)"]
        ends = [int(np.argmin(r)), int(np.argmax(r))]
        settle_ns = 1e9 * max(settle.settle_time(w["time"], vd, *spans[i], r[i])[0] for i in ends)
    except (settle.SettleError, wave.WaveError) as e:
        raise BlockError(f"flash: {e}")
    gain = float(np.polyfit(r * LSB_V, vod, 1)[0])
    th = [found[j][0] for j in range(flash.N)]
    return ([x["threshold_mv"] for x in th], [x["threshold_lsb"] for x in th],
            [found[j][1] for j in range(flash.N)], gain, settle_ns)


# ---- sampled noise: .noise of the sampling network in phase 1, and of the amplifier's output in
# phase 2, referred to the input through the residue gain
def noise_deck(weights):
    wsum = sum(weights)
    probe = " + ".join(f"{w / wsum:.6f}*(v(xcore.bp{k}) - v(xcore.sp) - v(xcore.bn{k}) + v(xcore.sn))"
                       for k, w in enumerate(weights))
    # nodes with no DC path in phase 2 (summing and LSB nodes, comparator gates), as in ota_loop
    floating = ["xcore.sp", "xcore.sn", "xcore.lp", "xcore.ln"] + [
        f"xcore.xc{j}.g{s}" for j in range(flash.N) for s in "pn"]
    p = ["VDD vdda 0 {vdd}",
         "VRP vrefp 0 0.8", "VRN vrefn 0 0.4", "VCM vcm 0 0.6",
         "VINP inps 0 dc 0.6 ac 1", "VINN inns 0 0.6", "RINP inps inp 500", "RINN inns inn 500",
         "VEN en 0 {vddd}", "VSPD speed 0 {speed*vddd}", "VRST rstn 0 {vddd}", "VZERO zero 0 0",
         # phase: 0 holds phase 1 (P1ND and P1END low), 1 phase 2 with D = 512
         "VPH ph 0 0", "BPH p2d 0 V = {vddd}*v(ph)",
         "XCORE vdda 0 vrefp vrefn vcm inp inn en speed rstn p2d p2d p2d zero",
         "+ zero zero zero zero zero zero zero zero zero p2d",
         "+ p2d p2d p2d p2d p2d p2d p2d p2d p2d zero",
         "+ q0 q1 q2 q3 q4 q5 q6 q7 q8 adc_core",
         f".include {os.path.join(ROOT, 'spice', 'adc_core.spice')}",
         # the probe is the sampled differential input: each bit's plate voltage to its summing
         # node, weighted as the array weighs it
         f"BPROBE probe 0 V = {probe}",
         "BOUT out 0 V = v(xcore.vop) - v(xcore.von)",
         # With RSTN high CMC has no DC path: the CMFB's stored charge as in ota_loop, CMC = VBN +
         # VOCM - VCM behind a 1 F filter, noiseless, as are the 1 GOhm DC paths
         "BSV sv 0 V = v(xcore.ibn) + 0.5*(v(xcore.vop) + v(xcore.von)) - v(vcm)",
         "RSV sv sf 1k noisy=0", "CSV sf 0 1", "RSC sf xcore.xota.cmc 100Meg noisy=0"]
    p += [f"RDC{k} {n} vcm 1G noisy=0" for k, n in enumerate(floating)]
    p += [".control", "option numdgt=8",
          "noise v(probe) vinp dec 20 1 100g",
          # The amplification's output noise from 10 kHz, well above the DC paths' corner (0.4 kHz
          # on the summing nodes), below which the loop opens. A TOhm path let leakage pull the
          # summing nodes to 43 mV at ss_cold.
          "alter @vph[dc] = 1",
          "noise v(out) vinp dec 20 10k 100g",
          # onoise_total is already the rms voltage
          "let noise_sampled_v = noise2.onoise_total",
          "let noise_amp_out_v = noise4.onoise_total",
          f"let noise_v = sqrt(noise_sampled_v^2 + (noise_amp_out_v/{GAIN:g})^2)",
          "print noise_sampled_v", "print noise_amp_out_v", "print noise_v",
          ".endc", ".end"]
    return "\n".join(p)


# the operating point in reset: gmin and source stepping failed at ss_cold, low power, on one
# mismatch sample (CI run of feb6931), and the transient operating point with the header's gear and
# reltol 1e-4 too; with trap, reltol 1e-3 and rshunt it converged. Tried in this order.
NOISE_OPTIONS = ("", ".options method=trap reltol=1e-3 rshunt=1e12", ".options rshunt=1e12")


def noise_lsb(run, weights):
    for k, opt in enumerate(NOISE_OPTIONS):
        deck = noise_deck(weights).replace(".control", f"{opt}\n.control", 1) if opt else noise_deck(weights)
        try:
            log = ngspice(run, "noise", "noise: sampled noise of the input network", deck)
            break
        except Stopped as e:
            shutil.copy(os.path.join(run, "noise.log"), os.path.join(run, f"noise_stopped{k}.log"))
            if k == len(NOISE_OPTIONS) - 1:
                raise
            print(f"blocks.py: {e}; runs again with '{NOISE_OPTIONS[k + 1]}'", file=sys.stderr)
    (v,) = printed(log, ["noise_v"], "noise")
    return v / LSB_V


def parameters(run, speed, corner, sample):
    """Every block run, then the model's parameter file params.json in the run folder."""
    weights = dac_weights(run)
    th_mv, th_lsb, inverted, gain_strobe, settle_ns = flash_search(run)
    t_amp_ns = T_AMP_TICKS * tick_s(speed) * 1e9
    # the model multiplies its gain by the settling factor: the gain read at the strobe is divided
    # by it here
    gain = gain_strobe / (1 - math.exp(-t_amp_ns * math.log(200) / settle_ns))
    nl = noise_lsb(run, weights)
    tck = tick_s(speed)
    p = {"source": f"transistors, corner {corner}, sample {sample}: array, flash and "
                   f"noise runs in {run}",
         "corner": corner, "sample": sample, "speed": speed, "fs_hz": 1 / (TICKS * tck),
         "vr_v": VR, "dac_weights_lsb": weights, "res_gain": gain, "res_settle_ns": settle_ns,
         "t_amp_ns": t_amp_ns, "thresholds_mv": th_mv, "inverted": inverted,
         "noise_lsb_rms": nl, "noise_note": NOISE_NOTE}
    with open(os.path.join(run, "params.json"), "w") as f:
        json.dump(p, f, indent=1)
    return p, th_lsb
