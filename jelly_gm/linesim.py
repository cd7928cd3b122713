"""The shared lines PBIAS and NBIAS after a trim-code step, and what the hold freezes, by ngspice (design review
DR-31, DR-38; jelly-gm: architecture §2.3, §2.5 and §2.6; the line's model is jelly_gm.optimize.tail_line,
docs/models.md, "The tail line's settling by ngspice" and "The tail line with NBIAS and the hold").

What it measures: the SAR changes the DAC's code; the line PBIAS (MR's diode, the gates of the tails, CMFB
tails and the sense's feed of every OTA and the NBIAS generator's feed, the DAC units' drains) moves to the new
code's voltage with tau = C_line/gm_MR; NBIAS (the generator's sink diode, the sinks' gates of every OTA)
follows PBIAS through the generator. The FSM waits FSM_SETTLE_PERIODS x T_REF_S (jelly_gm.optimize), then
TRACK falls and M3's held gate G3H keeps what the sense made of both lines at that instant. The bench
benches/schematic/ota_line.sp builds the lines as drawn: MR (the mirror's finger x ref_fingers) a diode on
PBIAS from VDD, 8 + k instances of the written OTA on PBIAS and NBIAS, one generator nbias_gen (where the cell
has one), the probe XP1 on its own supply VDDP with its outputs held at VCM, and the DAC: an NMOS unit diode
carrying iu sets VBN, units_by_code[code_to] units always on and |units_by_code[code_from] -
units_by_code[code_to]| units behind an NMOS switch (DAC_UNIT and DAC_SWITCH of jelly_gm.optimize) that opens
(a falling step) or closes (a rising step) at T_STEP_S. Nominal devices (no mismatch draw); no bench reference
(the lines' current is the DAC's).

Method, one transient a deck:
  PBIAS   I = the probe's tail current (the ids of MT1); e(t) = |I(t)/I(t_win) - 1| between the step and
          t_win = T_STEP_S + the window; t_settle = the last time e crosses tol_rel (a tenth of the
          finest step), less the step's time; tau_s = t_settle/ln(10 jump/step), jump = |u_from - u_to|/u_to
          (optimize.sar_largest_jump's measure). (Until this revision I was I(VDDP), the probe's supply: a
          voltage source's branch current carries the trapezoidal rule's point-to-point ringing, 3e-5 of I at
          ngspice's default reltol, 7e-4 at reltol 1e-5, +-3e-4 after the hold's edge, against a tolerance
          of 1.4e-3; a device's ids, computed from the node voltages, carries none.)
  NBIAS   the same on the probe's sink current (the ids of its first sink unit MK1): t_settle_nbias_s and
          tau_nbias_s, the time NBIAS takes as the sinks see it (PBIAS's settling through the generator and
          NBIAS's own).
  hold    (gate sense_held) TRACK of every OTA falls at T_STEP_S + the FSM's wait; T_PRE_S after t_win the
          probe's inputs step by +-VID_V/2 and gm_late_s = the change of i(VOP) - i(VON) (each averaged over
          a window, T_PRE_S before, T_READ_S after less T_POST_S) over VID_V, both lines then settled. A
          second deck is the same with the hold T_LONG_BEFORE_S before t_win (both lines settled):
          gm_hold_err_rel = gm_late(FSM's wait)/gm_late(long wait) - 1, the Gm error the hold froze; the
          hold's pedestal and the read's own non-linearity are common to both decks and drop out.
The deck prints never_exceeded = 1 where e stays below tol_rel after the step (no step seen): that raises, as
do a failed run, a figure missing or garbled, a non-positive time, a time beyond SETTLED_FRACTION of the window
(I(t_win) is then no final value: not settled) and a non-positive Gm. covers() is the constraint: SETTLE_TAUS
times the slower line's tau within the FSM's wait (DR-31), and |gm_hold_err_rel| within HOLD_TOL_STEPS of the
finest step (DR-38).
"""
import math
from pathlib import Path

from jelly_gm import calibration, kit, netlist, optimize, otasim

BENCH = "ota_line.sp"
T_STEP_S = 1e-6            # the code step's time (the run starts at the DC op of code_from)
T_EDGE_S = 10e-9           # the switch gate's, TRACK's and the Gm step's edge
T_AFTER_S = 200e-6         # the lines' window after the step where t_end_s is not given (>= 2 x 6 tau at tau <= 15 us)
VBN_UNITS = 1              # the VBN diode: this many DAC units at this many iu (1: the unit diode)
MAX_STEP_S = 20e-9         # the transient's fixed max step
SETTLED_FRACTION = 0.5     # t_settle beyond this share of the window after the step: I(t_win) is no final value
T_PRE_S = 4e-6             # the Gm read before its step: t_win ... t_gm = t_win + T_PRE_S
T_POST_S = 6e-6            # the Gm step's settling, not read: t_gm ... t_gm + T_POST_S
T_READ_S = 10e-6           # the Gm read after its step: t_gm + T_POST_S ... the run's end
VID_V = 20e-3              # the Gm step, differential (against the ladder's 115 mV peak node swing, architecture §2.3)
T_LONG_BEFORE_S = 20e-6    # the long-wait deck's hold: this long before t_win
HOLD_TOL_STEPS = 0.1       # the Gm error the hold freezes: within a tenth of the finest step (DR-31's tolerance)
NAMES = ["i_end_a", "i_start_a", "i_hold_a", "e_max_rel", "t_settle_s", "never_exceeded", "gm_late_s"]
NBIAS_NAMES = ["ik_end_a", "ik_start_a", "ik_hold_a", "ek_max_rel", "t_settle_nbias_s", "nbias_never_exceeded",
               "v_nbias_end_v"]
HOLD_NAMES = ["v_g3h_v", "v_g3_v"]


class LineError(kit.KitError):
    """The line's run or its figures can't give a settle time."""


def sar_paths(n_codes=calibration.N_CODES):
    """Every SAR trial sequence, optimize.sar_largest_jump's traversal: 16, then (x & higher bits) | bit
    for bits 3...0, ending on x."""
    return [[16] + [(x & ~((1 << (b + 1)) - 1)) | (1 << b) for b in (3, 2, 1, 0)] + [x] for x in range(n_codes)]


def largest_jump_codes(units):
    """The (from, to) code pair of the SAR's largest relative jump |u[to] - u[from]|/u[to] over sar_paths
    (the first pair found where jumps tie) and that jump: ((from, to), jump)."""
    u = [float(x) for x in units]
    if len(u) != calibration.N_CODES or not all(math.isfinite(x) and x > 0 for x in u):
        raise ValueError(f"a DAC table of {calibration.N_CODES} positive units, not {units!r}")
    best, pair = -1.0, None
    for seq in sar_paths():
        for a, b in zip(seq[:-1], seq[1:]):
            j = abs(u[b] - u[a]) / u[b]
            if j > best:
                best, pair = j, (a, b)
    return pair, best


def jump_rel(units, code_from, code_to):
    """|u[to] - u[from]|/u[to]: the relative change of the DAC's current, against the new current."""
    return abs(float(units[code_to]) - float(units[code_from])) / float(units[code_to])


def bias_factor(cell, corner_name):
    """The cell's bench.bias_factor at the corner; 1 where none is given (ota.reference_current_a's rule)."""
    return float(cell["bench"].get("bias_factor", {}).get(corner_name, 1.0))


def fsm_wait_s():
    """The FSM's wait after each code change: FSM_SETTLE_PERIODS x T_REF_S (jelly_gm.optimize, DR-31)."""
    return optimize.FSM_SETTLE_PERIODS * optimize.T_REF_S


def is_held(cell):
    return cell["gate"] == "sense_held"


def names(cell):
    """The figures a deck of this cell prints: PBIAS's and the Gm read, NBIAS's with a generator, the held gate's
    with a hold."""
    return NAMES + (NBIAS_NAMES if "nbias_gen" in cell else []) + (HOLD_NAMES if is_held(cell) else [])


def _measures(cell, t_step_s, t_hold_s, t_win_s, tol_rel):
    """The deck's control lines for NBIAS (the probe's sink current) and the held gate, and its save line."""
    it = "@n.xp1.xmt1.nsg13_hv_pmos[ids]"
    if "nbias_gen" not in cell:
        return {"save": f"save all {it}", "tail_ids": it, "nbias_measure": "* no NBIAS line", "hold_measure": "* no hold"}
    t, w, tol = f"{t_step_s:.6g}", f"{t_win_s:.6g}", f"{tol_rel:.6g}"
    ik = "@n.xp1.xmk1.nsg13_hv_nmos[ids]"
    nb = [f"let ik = {ik}", f"meas tran ik_end_a find ik at={w}", f"meas tran ik_start_a find ik at={t}",
          f"meas tran ik_hold_a find ik at={t_hold_s:.6g}", f"meas tran v_nbias_end_v find v(nbias) at={w}",
          "let ek = abs(ik/ik_end_a - 1)*inwin", "let ek_max_rel = vecmax(ek)", f"if ek_max_rel gt {tol}",
          f"  meas tran tk_last_s when ek={tol} cross=LAST", f"  let t_settle_nbias_s = tk_last_s - {t}",
          "  let nbias_never_exceeded = 0", "else", "  let t_settle_nbias_s = 0", "  let nbias_never_exceeded = 1",
          "end", "print ik_end_a ik_start_a ik_hold_a ek_max_rel t_settle_nbias_s nbias_never_exceeded v_nbias_end_v"]
    gm = f"{t_win_s + T_PRE_S:.6g}"
    hold = ([f"meas tran v_g3h_v avg v(xp1.g3h) from={w} to={gm}", f"meas tran v_g3_v avg v(xp1.g3) from={w} to={gm}",
             "print v_g3h_v v_g3_v"] if is_held(cell) else ["* no hold"])
    return {"save": f"save all {it} {ik}", "tail_ids": it, "nbias_measure": "\n".join(nb),
            "hold_measure": "\n".join(hold)}


def _dac_values(cell, code_from, code_to, vdd_v, vbn_units):
    """The DAC's fields: the units always on, the step's units behind the switch and its gate before and after."""
    units = cell["bench"]["units_by_code"]
    u_from, u_to = int(units[code_from]), int(units[code_to])
    n_on, n_step = min(u_from, u_to), abs(u_from - u_to)
    if n_step < 1 or n_on < 1:
        raise ValueError(f"the step {code_from} -> {code_to} ({u_from} -> {u_to} units) switches no unit")
    on, off = f"{vdd_v:.6g}", "0"
    falling = u_to < u_from                        # the step's units on before, off after
    w, sw = optimize.DAC_UNIT["w_m"], optimize.DAC_SWITCH
    return {"vbn_units": int(vbn_units), "vbn_w": netlist._fmt_m(w * int(vbn_units)),
            "unit_l": netlist._fmt_m(optimize.DAC_UNIT["l_m"]), "on_w": netlist._fmt_m(w * n_on), "n_on": n_on,
            "step_w": netlist._fmt_m(w * n_step), "n_step": n_step,
            "sw_w": netlist._fmt_m(sw["w_m"]), "sw_l": netlist._fmt_m(sw["l_m"]),
            "sw_before_v": on if falling else off, "sw_after_v": off if falling else on}


def line_deck(cell, netlist_path, corner, k, code_from, code_to, iu_a, tol_rel, t_end_s, step_s=MAX_STEP_S,
              vbn_units=VBN_UNITS, t_hold_s=None, vid_v=VID_V):
    """The bench's text: 8 + k OTAs (XP1 the probe), MR, the DAC at the step code_from -> code_to, the lines'
    window ending at t_end_s (t_win), TRACK falling at t_hold_s (T_STEP_S + the FSM's wait where not given),
    the probe's Gm step at t_gm = t_win + T_PRE_S, the run ending T_POST_S + T_READ_S later."""
    n_ota = 8 + int(k)
    mi = cell["mirror"]
    held = is_held(cell)
    t_win = float(t_end_s)
    t_hold = (T_STEP_S + fsm_wait_s()) if t_hold_s is None else float(t_hold_s)
    t_gm = t_win + T_PRE_S
    if not T_STEP_S < t_hold < t_win:
        raise ValueError(f"the hold at {t_hold!r} s is not between the step and the Gm read")
    gen = "nbias_gen" in cell                      # the sinks' line NBIAS from one generator on PBIAS (DR-38)
    nb, track = (" NBIAS" if gen else ""), (" TRACK" if held else "")
    inst = [f"XO{i} VDD 0 VCM VCM VCM VCM VCM PBIAS{nb}{track} ota" for i in range(2, n_ota + 1)]
    vdd = corner["vdd_v"]
    tr = f"VTR TRACK 0 pwl(0 {{vdd}} {t_hold:.6g} {{vdd}} {t_hold + T_EDGE_S:.6g} 0)"
    values = {"vcm_v": f"{cell['bench']['vcm_v']:.6g}", "iu_a": f"{iu_a:.6e}", "n_ota": n_ota,
              "vid_v": f"{vid_v:.6g}", "track_source": tr if held else "* no TRACK port",
              "track_port": track.strip(), "nbias_port": nb.strip(),
              "nbias_source": "XGEN VDD 0 VCM PBIAS NBIAS nbias_gen" if gen else "* no NBIAS line",
              "ref_w": netlist._fmt_m(mi["w_finger_m"] * int(mi["ref_fingers"])), "ref_l": netlist._fmt_m(mi["l_m"]),
              "ref_ng": int(mi["ref_fingers"]), "t_step_s": f"{T_STEP_S:.6g}", "t_edge_s": f"{T_STEP_S + T_EDGE_S:.6g}",
              "t_hold_s": f"{t_hold:.6g}", "t_win_s": f"{t_win:.6g}", "t_gm_s": f"{t_gm:.6g}",
              "t_gm_edge_s": f"{t_gm + T_EDGE_S:.6g}", "t_post_s": f"{t_gm + T_POST_S:.6g}",
              "t_end_s": f"{t_gm + T_POST_S + T_READ_S:.6g}", "step_s": f"{step_s:.6g}", "tol_rel": f"{tol_rel:.6g}",
              "instances": "\n".join(inst)}
    values.update(_dac_values(cell, code_from, code_to, vdd, vbn_units))
    values.update(_measures(cell, T_STEP_S, t_hold, t_win, tol_rel))
    return otasim.deck(BENCH, cell, netlist_path, corner, values)


def _finite(f):
    for n, x in f.items():
        if not math.isfinite(x):
            raise LineError(f"{n} = {x!r}")


def _settled(what, i_end, i_start, e_max, t, never, window_s):
    """The settle time of one line from its printed figures (settle_derive's checks)."""
    if never != 0:
        raise LineError(f"the {what} never left the band after the step (e_max = {e_max:.3g}): no step seen, "
                        "no settle time")
    if not i_end > 0 or not i_start > 0:
        raise LineError(f"the {what} is {i_start!r} A before and {i_end!r} A at the window's end")
    if not t > 0:
        raise LineError(f"settle time {t!r} s of the {what} is not positive")
    if t >= SETTLED_FRACTION * window_s:
        raise LineError(f"settle time {t * 1e6:.4g} us of the {what} is at or beyond {SETTLED_FRACTION:g} of the "
                        f"{window_s * 1e6:.4g} us after the step: not settled (lengthen t_end_s)")
    return t


def settle_derive(figs, t_end_s, t_step_s=T_STEP_S):
    """PBIAS: {t_settle_s, i_end_a, i_start_a, i_hold_a, e_max_rel, r_tail_hold_rel} of the printed figures;
    raises where the current never left the band after the step, a figure is not finite, the time is not
    positive, or the time passes SETTLED_FRACTION of the window after the step (not settled)."""
    f = {n: figs[n] for n in NAMES}
    _finite(f)
    t = _settled("probe's tail current (PBIAS)", f["i_end_a"], f["i_start_a"], f["e_max_rel"], f["t_settle_s"],
                 f["never_exceeded"], t_end_s - t_step_s)
    return {"t_settle_s": t, "i_end_a": f["i_end_a"], "i_start_a": f["i_start_a"], "i_hold_a": f["i_hold_a"],
            "e_max_rel": f["e_max_rel"], "r_tail_hold_rel": f["i_hold_a"] / f["i_end_a"] - 1}


def nbias_derive(figs, t_end_s, t_step_s=T_STEP_S):
    """NBIAS: {t_settle_nbias_s, ik_end_a, ik_start_a, ik_hold_a, ek_max_rel, v_nbias_end_v, r_sink_hold_rel} of
    the printed figures, with settle_derive's checks on the probe's sink current."""
    f = {n: figs[n] for n in NBIAS_NAMES}
    _finite(f)
    t = _settled("probe's sink current (NBIAS)", f["ik_end_a"], f["ik_start_a"], f["ek_max_rel"],
                 f["t_settle_nbias_s"], f["nbias_never_exceeded"], t_end_s - t_step_s)
    out = {n: f[n] for n in ("ik_end_a", "ik_start_a", "ik_hold_a", "ek_max_rel", "v_nbias_end_v")}
    return dict(out, t_settle_nbias_s=t, r_sink_hold_rel=f["ik_hold_a"] / f["ik_end_a"] - 1)


def hold_derive(fsm, long, t_hold_long_s, t_settle_slower_s, t_step_s=T_STEP_S):
    """The Gm error the hold froze at the FSM's wait: {gm_hold_err_rel = gm_late(fsm)/gm_late(long) - 1,
    gm_fsm_s, gm_long_s, dv_g3h_v = V(G3H) fsm - long, v_g3h_long_v, v_g3_long_v}. Raises where a figure is not
    finite, a Gm is not positive, or the long deck held before the slower line had settled."""
    f = {f"{n}_fsm": fsm[n] for n in ("gm_late_s", *HOLD_NAMES)}
    f.update({f"{n}_long": long[n] for n in ("gm_late_s", *HOLD_NAMES)})
    _finite(f)
    if not (f["gm_late_s_fsm"] > 0 and f["gm_late_s_long"] > 0):
        raise LineError(f"the probe's Gm is {f['gm_late_s_fsm']!r} S (FSM's wait) and {f['gm_late_s_long']!r} S "
                        "(long wait): no Gm read")
    if not t_hold_long_s - t_step_s > t_settle_slower_s:
        raise LineError(f"the long deck held {1e6 * (t_hold_long_s - t_step_s):.4g} us after the step, before the "
                        f"slower line settled ({1e6 * t_settle_slower_s:.4g} us): no settled reference")
    return {"gm_hold_err_rel": f["gm_late_s_fsm"] / f["gm_late_s_long"] - 1, "gm_fsm_s": f["gm_late_s_fsm"],
            "gm_long_s": f["gm_late_s_long"], "dv_g3h_v": f["v_g3h_v_fsm"] - f["v_g3h_v_long"],
            "v_g3h_long_v": f["v_g3h_v_long"], "v_g3_long_v": f["v_g3_v_long"]}


def covers(fig, step_rel, wait_s=None, margin_s=0.0, taus=optimize.SETTLE_TAUS):
    """The constraint (DR-31, DR-38): the FSM's wait covers taus x the slower line's tau (PBIAS's tau_s, NBIAS's
    tau_nbias_s where fig["nbias"]) less margin_s, and, where fig["held"], |gm_hold_err_rel| is within
    HOLD_TOL_STEPS x step_rel. {slower_line, tau_slower_s, needed_s, wait_s, lines_met, hold_tol_rel, hold_met
    (None without a hold), met}. A figure missing or not finite raises."""
    wait = fsm_wait_s() if wait_s is None else float(wait_s)
    try:
        taus_by = {"pbias": float(fig["tau_s"])}
        if fig["nbias"]:
            taus_by["nbias"] = float(fig["tau_nbias_s"])
        err = float(fig["gm_hold_err_rel"]) if fig["held"] else None
    except (KeyError, TypeError, ValueError) as e:
        raise LineError(f"the line's figures lack {e}: no verdict") from None
    for n, x in list(taus_by.items()) + [("gm_hold_err_rel", 0.0 if err is None else err), ("step_rel", step_rel)]:
        if not math.isfinite(x) or (n != "gm_hold_err_rel" and not x > 0):
            raise LineError(f"{n} = {x!r}: no verdict")
    slower = max(taus_by, key=taus_by.get)
    needed = taus * taus_by[slower]
    lines_met = needed <= wait - margin_s
    tol = HOLD_TOL_STEPS * float(step_rel)
    hold_met = None if err is None else abs(err) <= tol
    return {"slower_line": slower, "tau_slower_s": taus_by[slower], "needed_s": needed, "wait_s": wait,
            "margin_s": float(margin_s), "lines_met": lines_met, "hold_tol_rel": tol, "hold_met": hold_met,
            "met": bool(lines_met and hold_met is not False)}


def _taus(out, jump, step_rel):
    n = math.log(10 * jump / step_rel)
    if not n > 0:
        raise LineError(f"the jump {jump:.4g} is within a tenth of the step {step_rel:.4g}: no settling to count")
    out["tau_s"] = out["t_settle_s"] / n
    if "t_settle_nbias_s" in out:
        out["tau_nbias_s"] = out["t_settle_nbias_s"] / n
        out["lag_nbias_s"] = out["t_settle_nbias_s"] - out["t_settle_s"]   # NBIAS's own settling behind PBIAS's


def line_settle(cell, netlist_path, corner_name, k, code_from, code_to, step_rel, workdir, t_end_s=None,
                run=kit.run_deck, vbn_units=VBN_UNITS, wait_s=None):
    """The lines' settle times to a tenth of step_rel after the step code_from -> code_to at a corner, with
    8 + k OTAs on the lines, and (gate sense_held) the Gm error the hold froze at the FSM's wait:
    {t_settle_s, tau_s (PBIAS), t_settle_nbias_s, tau_nbias_s (with a generator), gm_hold_err_rel (with a hold),
    i_end_a, i_start_a, e_max_rel, jump_rel, tol_rel, bias_factor, iu_a, covers()'s verdict at no margin,
    runs}. One ngspice run (run=, kit.run_deck's signature) in workdir; with a hold two, in workdir/wait_fsm and
    workdir/wait_long. wait_s: the FSM's wait (fsm_wait_s() where not given), the hold's instant after the step."""
    cell = otasim.load_cell(cell)
    if int(k) != k or not 1 <= k <= 4:
        raise ValueError(f"k = {k!r}: the replica's copies are 1...4")
    if not (math.isfinite(step_rel) and step_rel > 0):
        raise ValueError(f"step_rel = {step_rel!r} is not a positive fraction")
    c = kit.corner(corner_name)
    b = bias_factor(cell, corner_name)
    iu = b * float(cell["bench"]["iu_tt_a"])
    t_end = T_STEP_S + T_AFTER_S if t_end_s is None else float(t_end_s)
    tol = 0.1 * step_rel
    jump = jump_rel(cell["bench"]["units_by_code"], code_from, code_to)
    held, wd = is_held(cell), Path(workdir)
    wait = fsm_wait_s() if wait_s is None else float(wait_s)

    def deck(t_hold):
        return line_deck(cell, netlist_path, c, k, code_from, code_to, iu, tol, t_end, vbn_units=vbn_units,
                         t_hold_s=t_hold)
    figs = run(deck(T_STEP_S + wait), wd / "wait_fsm" if held else wd, names(cell))
    out = settle_derive(figs, t_end)
    if "nbias_gen" in cell:
        out.update(nbias_derive(figs, t_end))
    _taus(out, jump, step_rel)
    out.update(nbias="nbias_gen" in cell, held=held, gm_late_s=figs["gm_late_s"], t_hold_s=T_STEP_S + wait)
    if held:
        t_long = t_end - T_LONG_BEFORE_S
        long = run(deck(t_long), wd / "wait_long", names(cell))
        slower = max(out["t_settle_s"], out.get("t_settle_nbias_s", 0.0))
        out.update(hold_derive(figs, long, t_long, slower), t_hold_long_s=t_long)
    out.update(covers(out, step_rel, wait))
    out.update(jump_rel=jump, tol_rel=tol, step_rel=float(step_rel), bias_factor=b, iu_a=iu, vbn_units=int(vbn_units),
               t_end_s=t_end, code_from=int(code_from), code_to=int(code_to), k=int(k), corner=corner_name,
               runs=2 if held else 1)
    return out


# ---- against the model -------------------------------------------------------------------------------

def model_line(cell, corner_name, k, code):
    """optimize.tail_line at a code's current (the op as optimize.full_figures builds op0: the cell's
    ota.operating_point, MD0 from optimize.dac_unit_op at the reference line's voltage)."""
    from jelly_gm import ota
    iu = bias_factor(cell, corner_name) * float(cell["bench"]["iu_tt_a"])
    op = ota.operating_point(cell, corner_name, code)
    op["MD0"] = optimize.dac_unit_op(corner_name, iu, ota.bias_nodes(cell, corner_name, code)["vpref_v"])
    sense = cell["gate"] in ("sense", "sense_held")
    feed = ((cell.get("sense") or {}).get("feed") or {}).get("series", 1)
    return optimize.tail_line(op, k, sense, cell["bench"]["units_by_code"][-1], feed_series=feed)


def model_nbias(cell, corner_name, k, code):
    """NBIAS's own time constant (DR-38) at a code's current, from the same op as model_line: the line carries the
    gates of (8 + k) sink stacks and the generator's ratio copies of it, each stack's gate capacitance the tables'
    cgg of its equivalent device (q units in series, (W/L)/q) times q^2 (its real area); the generator's diode gives
    ratio x the sink's gm. tau = C/gm; its floor at a ratio without end is one stack's C over its gm."""
    from jelly_gm import ota
    if "nbias_gen" not in cell:
        raise ValueError("the cell has no NBIAS generator")
    op = ota.operating_point(cell, corner_name, code)["MK"]
    ratio = int(cell["nbias_gen"]["ratio"])
    c_stack = op["cgg_f"] * int(cell["sense"]["sink"]["series"]) ** 2
    c_line = (8 + int(k) + ratio) * c_stack
    gm = ratio * op["gm_s"]
    return {"ratio": ratio, "c_stack_f": float(c_stack), "c_nbias_f": float(c_line), "gm_gen_s": float(gm),
            "i_sink_a": float(op["id_a"]), "tau_s": float(c_line / gm), "tau_floor_s": float(c_stack / op["gm_s"])}


def compare(cell, netlist_path, corner_name, k, workdir, vbn_units=VBN_UNITS, run=kit.run_deck, codes=None,
            wait_s=None):
    """A code step (the SAR's largest jump where codes is None) by ngspice (line_settle) against the model:
    tail_line's tau at code 0 (the sizing's figure) and at the step's landing code, each with settle_time_s."""
    cell = otasim.load_cell(cell)
    u = cell["bench"]["units_by_code"]
    (a, b), _ = largest_jump_codes(u) if codes is None else (tuple(codes), None)
    jump = jump_rel(u, a, b)
    step = optimize.sar_largest_jump(u)[1]
    sim = line_settle(cell, netlist_path, corner_name, k, a, b, step, workdir, run=run, vbn_units=vbn_units,
                      wait_s=wait_s)
    out = {"sim": sim}
    for code in (0, b):
        m = model_line(cell, corner_name, k, code)
        out[f"model_code{code}"] = dict(m, settle_s=optimize.settle_time_s(m["tau_s"], jump, step))
    return out


SIM_PRINTED = ("corner", "k", "vbn_units", "code_from", "code_to", "jump_rel", "step_rel", "tol_rel", "i_start_a",
               "i_end_a", "t_settle_s", "tau_s", "r_tail_hold_rel", "ik_start_a", "ik_end_a", "v_nbias_end_v",
               "t_settle_nbias_s", "tau_nbias_s", "lag_nbias_s", "r_sink_hold_rel", "t_hold_s", "t_hold_long_s", "gm_fsm_s",
               "gm_long_s", "gm_hold_err_rel", "dv_g3h_v", "v_g3h_long_v", "v_g3_long_v", "t_end_s", "slower_line",
               "tau_slower_s", "needed_s", "wait_s", "lines_met", "hold_tol_rel", "hold_met", "met", "runs")


def print_sim(s, out=None):
    """The simulated figures as `sim_name = value` (those the cell has)."""
    import sys
    for n in (n for n in SIM_PRINTED if n in s):
        x = s[n]
        if x is None:
            continue
        text = f"{x:.6g}" if isinstance(x, float) else str(int(x) if isinstance(x, bool) else x)
        print(f"sim_{n} = {text}", file=out or sys.stdout)


def main(argv=None):
    """python3 -m jelly_gm.linesim CELL.json NETLIST.spice --corner C --k K --workdir D [--vbn-units N]
    [--codes FROM TO] [--wait-periods N]: the lines' settling after the SAR's largest jump (or the given step) by
    ngspice, with the hold where the cell has one (at N periods of T_REF_S after the step, FSM_SETTLE_PERIODS where not given),
    against the model, as `name = value`."""
    import argparse
    import json
    import sys
    import time
    a = argparse.ArgumentParser(prog="python3 -m jelly_gm.linesim")
    a.add_argument("cell")
    a.add_argument("netlist")
    a.add_argument("--corner", default="tt")
    a.add_argument("--k", type=int, default=3)
    a.add_argument("--vbn-units", dest="vbn_units", type=int, default=VBN_UNITS)
    a.add_argument("--codes", type=int, nargs=2, metavar=("FROM", "TO"))
    a.add_argument("--wait-periods", dest="wait_periods", type=int)
    a.add_argument("--workdir", required=True)
    args = a.parse_args(argv)
    t0 = time.time()
    try:
        r = compare(json.loads(Path(args.cell).read_text()), args.netlist, args.corner, args.k, args.workdir,
                    vbn_units=args.vbn_units, codes=args.codes,
                    wait_s=None if args.wait_periods is None else args.wait_periods * optimize.T_REF_S)
    except (kit.KitError, ValueError, KeyError, OSError) as err:
        print(f"linesim: {err}", file=sys.stderr)
        return 1
    print_sim(r["sim"])
    for key in (k for k in r if k.startswith("model_")):
        for n in ("c_line_f", "gm_mr_s", "i_ref_a", "tau_s", "settle_s"):
            print(f"{key}_{n} = {r[key][n]:.6g}")
    print(f"wall_s = {time.time() - t0:.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
