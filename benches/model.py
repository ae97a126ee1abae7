"""model bench: the error model's parameters from block runs at the corner, its mid-scale code
at code 32 against the transistors', and its INL over 256 codes.

At the corner (its process, passives, temperature and supply), in this bench's own run folder,
each block run in its own ngspice session (benches share no results):
1. core alone (as the coretemp bench: M4's drain held at VHOLD): I(M4) over 0..85 C at 1.62,
   1.8 and 1.98 V -> the fit of I_ZTC(T, V) (the slope's drift, the trim's choice) and I_ZTC
   at the corner.
2. the channel at code 32 with RAMP held by a source (RST low): I(RAMP) at five levels by DC
   operating points -> the mirror's ratio error m and lam; the capacitance on RAMP (C_R, the
   comparator's input, the output stage's drains) from the source's current at 100 kHz.
3. the comparator alone (VBP from the core; INP a ramp through 100 ohm, VIN through 1 kohm):
   the trip error at two slopes and five input levels -> static offset and delay at each level.
4. the channel at code 32 with RST from a PWL source, VIN 0.85 V (the comparator never trips):
   RAMP's pedestal and its crossings of eleven levels -> the bend that the DC terms leave out
   (shape only: zero at both ends of the range).
5. the channel with its controller (lakra_ctrl in Verilator through d_cosim), code 32, converts
   0.4 V: the transistors' code, their trip time from the clock edge that releases RST, and
   that edge's delay to RST's fall (d_rst, a digital path the model takes as given).
The model (model/lakra.py) then predicts the code of 0.4 V at code 32 from 1 to 4 and d_rst,
with no figure taken from the ramp's 0.4 V crossing nor from the conversion's analog part.

Prints (model.*): agree_lsb = |model code - transistor code|; agree_time_lsb = (model trip time
- transistor trip time) / T_clk, the continuous difference behind it; inl_lsb, the largest
|INL| over 256 codes from the model (endpoint fit) at the model's trim code, at the corner; code_model, code_tr; the parameters i_ztc_na,
c_ramp_pf, mirror_err_pct, lam_per_v, v_ped_mv, v_os_mv, t_d_ns, d_rst_ns; slope_vus (the model's
code-32 slope at the corner), trim_code (the model's choice at 27 C, 1.8 V), drift_pct (the
model's worst drift of the trimmed slope over 0..85 C x 1.62..1.98 V), noise_lsb (an estimate
and a lower bound, from the comparator's .noise and kT/C, see model.lakra.noise_lsb). The bench
runs at the corner's nominal devices only: its block decks hold different device lists, so
mismatch draws would not be the same devices' draws.
"""
import json
import math
import os
import subprocess
import sys

import numpy as np

from lakra_bench import (BenchError, Ngspice, T_CLK, UNTRIMMED_CODE, VREF_WINDOW,
                         check_analysis_temp, check_on_state, env_corner, measure,
                         open_channel, print_figures, root_dir, trim_bits)

sys.path.insert(0, os.path.join(root_dir(), "model"))
import lakra as mdl  # noqa: E402

CODE = UNTRIMMED_CODE
VIN = 0.4
DC_LEVELS = (0.05, 0.2, 0.4, 0.6, 0.78)          # V: RAMP held (block run 2)
CMP_LEVELS = (0.02, 0.1, 0.4, 0.7, 0.78)         # V: VIN (block run 3)
CMP_SLOPES = (0.15625e6, 0.078125e6)             # V/s: the nominal slope and half of it
CMP_LEAD = 0.06                                  # V: INP starts this far below VIN
BOW_LEVELS = (0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.75, 0.78)   # V (block run 4)
T_PED = 40e-9                                    # s: RAMP read this long after the release
AC_FREQ = 1e5                                    # Hz: the capacitance on RAMP
CORE_TEMPS = (0, 85, 17)                         # C: start, stop, step of the core's sweep
CORE_VDDS = (1.62, 1.8, 1.98)
VGF_GM_OVER_ID = 15.0     # /V: the output units' source devices (spice/gen_lakra_out.py)
C_VGF = 10.6e-12          # F: the output units' gate-line capacitance C_F plus their gates
                          #    (spice/gen_lakra_out.py, ripple filter: 9.2 + 1.4 pF)


def header(corner, root):
    return [f".include {corner['header']}", f".include {corner['netlist']}"]


# ---------------------------------------------------------------- 1. the core alone

def core_sweep(corner, root):
    deck = "\n".join(["model bench: lakra_core alone, I(M4) (M4's drain held at VHOLD)"]
                     + header(corner, root) + [
        f".include {root}/spice/lakra_core.spice",
        "Vdd vdd 0 DC {vdd}",
        "Ren vdd en 2k",
        "Xcore vdd 0 en vref izs vhold vbp lakra_core",
        "EIZ iz 0 vhold 0 1",
        "VM iz izs 0",
        ".end", ""])
    s = Ngspice(deck, corner["dir"], "model_core")
    try:
        temps, vdds, cur = [], [], []
        t0, t1, dt = CORE_TEMPS
        for v in CORE_VDDS:
            s.run([f"alterparam vdd={v}", "reset", f"dc temp {t0} {t1} {dt}"])
            n = int(round((t1 - t0) / dt)) + 1
            names = [f"i{k}" for k in range(n)] + ["vrmin", "vrmax"]
            cmds = ["let i4 = i(vm)"]
            for k in range(n):
                cmds += [f"let i4k = i4[{k}]", f'echo "@v i{k} $&i4k"']
            cmds += ['let vrmin = vecmin(v(vref))', 'let vrmax = vecmax(v(vref))',
                     'echo "@v vrmin $&vrmin"', 'echo "@v vrmax $&vrmax"']
            val = s.values(cmds, names)
            if not (VREF_WINDOW[0] <= val["vrmin"] and val["vrmax"] <= VREF_WINDOW[1]):
                raise BenchError(f"core off in its sweep at {v} V: VREF {val['vrmin']:.3f}"
                                 f"..{val['vrmax']:.3f} V")
            for k in range(n):
                temps.append(t0 + k * dt)
                vdds.append(v)
                cur.append(val[f"i{k}"])
        # I_ZTC at the corner itself
        out = s.run([f"alterparam vdd={corner['vdd']}", "reset",
                     f"option temp={corner['temp']}", "op"])
        check_analysis_temp(out, corner["temp"])
        i_c = s.values(["let ic = i(vm)", 'echo "@v ic $&ic"'], ["ic"])["ic"]
    finally:
        s.close()
    return np.array(temps), np.array(vdds), np.array(cur), i_c


# ---------------------------------------------------------------- 2. RAMP held

def channel_held_deck(corner, root):
    bits = trim_bits(CODE)
    lines = ["model bench: the channel with RAMP held by a source (RST low), code 32"]
    lines += header(corner, root) + [
        f".include {root}/spice/lakra.spice",
        ".param vr=0.4",
        "Vdd vdd_src 0 DC {vdd}",
        "Rs vdd_src vdd 1",
        "Ren vdd en 2k",
        "Vvin vin_src 0 DC 0.85",
        "Rvin vin_src vin 1k",
    ]
    for i, b in enumerate(bits):
        lines += [f"Vt{i} t{i}_src 0 DC {b * corner['vdd']}", f"Rt{i} t{i}_src t{i} 10k"]
    lines += [
        "Vrst rst_src 0 DC 0",
        "Rrst rst_src rst 2k",
        "Vramp ramp 0 DC {vr} AC 1",
        "Xdut vdd 0 en vin rst t0 t1 t2 t3 t4 t5 cmp vref ramp lakra",
        "Ccmp cmp 0 5f",
        ".end", ""]
    return "\n".join(lines)


def ramp_held(corner, root):
    s = Ngspice(channel_held_deck(corner, root), corner["dir"], "model_held")
    try:
        cur = []
        for v in DC_LEVELS:
            out = s.run([f"alterparam vr={v}", "reset", f"option temp={corner['temp']}", "op"])
            check_analysis_temp(out, corner["temp"])
            # the channel's on-state checks (lakra_bench.check_on_state) at each level
            nodes = {"ir": "i(vramp)", "vref": "v(vref)", "iz": "v(xdut.iz)",
                     "vhold": "v(xdut.vhold)", "vg": "v(xdut.vg)", "n1": "v(xdut.xamp.n1)",
                     "nt": "v(xdut.xamp.nt)", "vbb": "v(xdut.xcore.vbb)", "vdd": "v(vdd)"}
            cmds = [f"let op_{n} = {e}" for n, e in nodes.items()]
            cmds += [f'echo "@v {n} $&op_{n}"' for n in nodes]
            val = s.values(cmds, list(nodes))
            try:
                check_on_state(val)
            except BenchError as exc:
                raise BenchError(f"with RAMP held at {v} V: {exc}") from exc
            cur.append(val["ir"])
        out = s.run(["alterparam vr=0.4", "reset", f"option temp={corner['temp']}",
                     f"ac lin 1 {AC_FREQ} {AC_FREQ}"])
        check_analysis_temp(out, corner["temp"])
        y = s.values(["let yi = imag(i(vramp))", 'echo "@v yi $&yi"'],
                     ["yi"])["yi"]
    finally:
        s.close()
    # the source's current: I into RAMP flows out of the source's + terminal into the node...
    cur = np.abs(np.array(cur))
    c_ramp = abs(y) / (2 * math.pi * AC_FREQ)
    return cur, c_ramp


# ---------------------------------------------------------------- 3. the comparator alone

def comparator(corner, root):
    deck = "\n".join(["model bench: lakra_cmp alone, trip point at two slopes"]
                     + header(corner, root) + [
        f".include {root}/spice/lakra_core.spice",
        f".param vin=0.4 sl=0.15625e6 lead={CMP_LEAD}",
        "Vdd vdd 0 DC {vdd}",
        "Ren vdd en 2k",
        "Xcore vdd 0 en vref iz vhold vbp lakra_core",
        "EIZ iz 0 vhold 0 1",
        "Vin vin_src 0 DC {vin}",
        "Rin vin_src inn 1k",
        "* INP: from VIN - lead at the slope sl, through 100 ohm",
        "Vr r_src 0 PWL(0 {vin-lead} 10u {vin-lead+sl*10u})",
        "Rr r_src inp 100",
        "X1 vdd 0 en inp inn out vbp lakra_cmp",
        "Cl out 0 5f",
        ".end", ""])
    s = Ngspice(deck, corner["dir"], "model_cmp")
    e = {}
    try:
        half = corner["vdd"] / 2
        for vin in CMP_LEVELS:
            for sl in CMP_SLOPES:
                tstop = CMP_LEAD / sl + 0.3e-6
                out = s.run([f"alterparam vin={vin}", f"alterparam sl={sl}", "reset",
                             f"option temp={corner['temp']}",
                             f"tran 0.1n {tstop:.4g} 0 1n"])
                check_analysis_temp(out, corner["temp"])
                try:
                    val = measure(s, [f"meas tran vx find v(inp) when v(out)={half} rise=1",
                                      "meas tran lo find v(out) at=1n"], ["vx", "lo"])
                except BenchError as exc:
                    raise BenchError(f"comparator at VIN {vin} V: {exc}") from exc
                if val["lo"] > half / 5:
                    raise BenchError(f"comparator did not start low at VIN {vin} V")
                e[(vin, sl)] = val["vx"] - vin
    finally:
        s.close()
    v_os, t_d = [], []
    for vin in CMP_LEVELS:
        o, d = mdl.comparator_split(e[(vin, CMP_SLOPES[0])], CMP_SLOPES[0],
                                    e[(vin, CMP_SLOPES[1])], CMP_SLOPES[1])
        v_os.append(o)
        t_d.append(d)
    return np.array(v_os), np.array(t_d)


def comparator_noise(corner, root):
    """vn (V rms): the cmpnoise bench's deck as it stands, run here in batch mode at the corner."""
    with open(os.path.join(root, "benches", "cmpnoise.sp")) as f:
        lines = f.read().replace(".include spice/", f".include {root}/spice/").splitlines()
    deck = os.path.join(corner["dir"], "model_cmpnoise.sp")
    with open(deck, "w") as f:
        f.write("\n".join([lines[0]] + header(corner, root) + lines[1:]) + "\n")
    r = subprocess.run(["ngspice", "-b", deck], cwd=corner["dir"], capture_output=True,
                       text=True, timeout=600)
    with open(os.path.join(corner["dir"], "model_cmpnoise.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"comparator noise: ngspice exited with {r.returncode}")
    found = [w for w in (line.split() for line in r.stdout.splitlines())
             if len(w) == 3 and w[0] == "vn_uvrms" and w[1] == "="]
    if len(found) != 1:
        raise BenchError("comparator noise: vn_uvrms not printed once")
    vn = float(found[0][2]) * 1e-6
    if not (math.isfinite(vn) and vn > 0):
        raise BenchError(f"comparator noise: vn {vn!r}")
    return vn


# ---------------------------------------------------------------- 4. the ramp's transient

def ramp_shape(slope_guess):
    corner, ch = open_channel("model_ramp")
    try:
        ch.set(code=CODE, vin=0.85, temp=corner["temp"])
        tstop = ch.trel + BOW_LEVELS[-1] / (0.9 * slope_guess) + 0.2e-6
        op = ch.transient(tstop)
        trel = op["trel"]
        names = [f"t{k}" for k in range(len(BOW_LEVELS))] + ["vp"]
        meas = [f"meas tran t{k} when v(ramp)={v} rise=1 td={trel}"
                for k, v in enumerate(BOW_LEVELS)]
        meas.append(f"meas tran vp find v(ramp) at={trel + T_PED}")
        val = ch.measure(meas, names)
    finally:
        ch.session.close()
    t = np.array([val[f"t{k}"] - trel for k in range(len(BOW_LEVELS))])
    if np.any(np.diff(t) <= 0) or t[0] <= 0:
        raise BenchError("ramp crossings out of order")
    return t, val["vp"], corner


# ---------------------------------------------------------------- 5. the conversion

def conversion(slope_guess):
    corner, ch = open_channel("model_conv", counter=True)
    from conv import conversion_stop, BITS
    from lakra_bench import code_from_bits
    try:
        ch.set(code=CODE, vin=VIN, temp=corner["temp"])
        tstop = conversion_stop(VIN, slope_guess * 1e-6)
        op = ch.transient(tstop)
        trel = op["trel"]
        half = ch.vdd / 2
        v = ch.measure([f"meas tran tc when v(cmp)={half} rise=1 td={trel}"], ["tc"])
        levels = ch.measure([f"meas tran l{b} find v({b}) at={tstop - 5e-9}" for b in BITS],
                            ["l" + b for b in BITS])
        code = code_from_bits([levels["l" + b] for b in BITS], ch.vdd)
    finally:
        ch.session.close()
    # the clock (benches/lakra_bench.py): rising edges cross VDD/2 at 10.1 ns + k 20 ns; RST
    # falls after the edge that the controller releases it on
    k = math.floor((trel - 10.1e-9) / T_CLK)
    t_edge = 10.1e-9 + k * T_CLK
    return code, v["tc"] - t_edge, trel - t_edge


# ---------------------------------------------------------------- the model

def main():
    corner = env_corner()
    root = root_dir()
    temps, vdds, cur, i_c = core_sweep(corner, root)
    p_ztc = mdl.fit_ztc(temps, vdds, cur)
    i_r, c_ramp = ramp_held(corner, root)
    levels = np.array(DC_LEVELS)
    # I_R(v) = m I_ZTC (94 + 32) / K (1 - lam v): a line in v
    slope_fit, icpt = np.polyfit(levels, i_r, 1)
    ideal = i_c * (mdl.DAC_BASE + CODE) / mdl.K_IN
    m = icpt / ideal
    lam = -slope_fit / icpt
    i0 = icpt
    v_os, t_d = comparator(corner, root)
    vn = comparator_noise(corner, root)
    s_dc = i0 / c_ramp
    t_meas, v_at, _ = ramp_shape(s_dc)
    v_ped = v_at - mdl.ramp_voltage(T_PED, i0, c_ramp, lam)
    bow_lv = np.array(BOW_LEVELS)
    t_dc = mdl.ramp_time(bow_lv, i0, c_ramp, lam, v_ped)
    residual = mdl.endpoint_residual(bow_lv, t_meas) - mdl.endpoint_residual(bow_lv, t_dc)

    code_tr, t_tr, d_rst = conversion(s_dc)

    # the fitted parameters (also written out for the datasheet's plot, docs/plots/plot_model.py)
    params = {"corner": corner["name"], "i0": i0, "c_ramp": c_ramp, "lam": lam,
              "v_ped": v_ped, "bow_levels": list(BOW_LEVELS), "bow_residual": list(residual),
              "cmp_levels": list(CMP_LEVELS), "v_os": list(v_os), "t_d": list(t_d),
              "d_rst": d_rst, "code": CODE}
    t_model = float(mdl.crossing_at_code(params, CODE)(VIN))
    code_model = int(mdl.code_from_time(t_model))
    # the trim's choice at 27 C, 1.8 V, from the core's fit and the model's slope; the INL over
    # 256 codes at that trim code, at the corner
    s32_trim = s_dc * mdl.ztc_current(27.0, 1.8, p_ztc) / i_c
    code_trim = mdl.trim_code(s32_trim)
    params["trim_code"] = code_trim
    inl = mdl.inl_lsb(mdl.transition_levels(mdl.crossing_at_code(params, code_trim), v_hi=0.86))
    with open(os.path.join(corner["dir"], "model_params.json"), "w") as f:
        json.dump(params, f, indent=1)
    grid = [(t, v) for t in (0.0, 27.0, 55.0, 85.0) for v in (1.62, 1.8, 1.98)]
    drift = max(abs(mdl.slope_drift_pct(t, v, p_ztc)) for t, v in grid)
    noise = mdl.noise_lsb(vn, c_ramp, corner["temp"], VIN, VGF_GM_OVER_ID,
                          math.sqrt(mdl.K_BOLTZMANN * (corner["temp"] + 273.15) / C_VGF))
    print(f"model: vos_mv={' '.join(f'{1e3 * x:.4f}' for x in v_os)} "
          f"td_ns={' '.join(f'{1e9 * x:.3f}' for x in t_d)} "
          f"bow_ns={' '.join(f'{1e9 * x:.3f}' for x in residual)} "
          f"t_model_ns={1e9 * t_model:.3f} t_tr_ns={1e9 * t_tr:.3f}", file=sys.stderr)
    print_figures({
        "agree_lsb": abs(code_model - code_tr),
        "agree_time_lsb": (t_model - t_tr) / T_CLK,
        "inl_lsb": float(np.max(np.abs(inl))),
        "code_model": code_model,
        "code_tr": code_tr,
        "i_ztc_na": i_c * 1e9,
        "c_ramp_pf": c_ramp * 1e12,
        "mirror_err_pct": 100 * (m - 1),
        "lam_per_v": lam,
        "v_ped_mv": v_ped * 1e3,
        "v_os_mv": float(mdl.comparator_term(VIN, CMP_LEVELS, v_os)) * 1e3,
        "t_d_ns": float(mdl.comparator_term(VIN, CMP_LEVELS, t_d)) * 1e9,
        "d_rst_ns": d_rst * 1e9,
        "slope_vus": s_dc * 1e-6,
        "trim_code": code_trim,
        "drift_pct": drift,
        "noise_lsb": noise,
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
