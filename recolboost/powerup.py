"""Power-up bench figures"""

from __future__ import annotations

import sys

import numpy as np

from .measure import MeasureError, crossings, value_at


__all__ = ["PowerupError", "CASES", "CONTROLS", "cmd_powerup"]

# case: (supply order, latch start)
CASES = {
    "ah": ("vdda_first", "high"),
    "al": ("vdda_first", "low"),
    "lh": ("vdl_first", "high"),
    "ll": ("vdl_first", "low"),
}
# control: (shifter input, [(output prefix, True if it has the input's polarity)])
CONTROLS = {
    "rst": ("rst_l", [("rst", True), ("rstb", False), ("rsth", True)]),
    "tx": ("tx_l", [("tx", True), ("txb", False)]),
    "sel": ("sel_l", [("sel", True), ("selb", False)]),
    "bst": ("bst_l", [("bst", True), ("bstb", False)]),
    "shr": ("shr_l", [("shr", True), ("shrb", False)]),
    "shs": ("shs_l", [("shs", True), ("shsb", False)]),
}
ROW_CONTROL = "sel"     # a row starts where this control's input rises
HIGH_FRAC = 0.8         # an output is high above this share of its VDDA
LOW_FRAC = 0.2          # and low below this share
UP_FRAC = 0.9           # a supply is up from its last rise through this share of its final value
START_FRAC = 0.05       # the second supply starts to rise where it passes this share
MIN_ROWS = 2            # whole rows the record must hold
MIN_PHASE = 2e-9        # shorter pieces of a phase (cut by a row boundary) give no check instant
IDLE_BEFORE = 20e-9     # the idle check instant, before the reset release


class PowerupError(ValueError):
    """The power-up record does not hold what the figures need."""


def _need(w, *names):
    missing = [n for n in names if n not in w]
    if missing:
        raise PowerupError(f"missing vector(s): {', '.join(missing)}")
    return [w[n] for n in names]


def _up_time(t, v, what):
    """The last time ``v`` rises through UP_FRAC of its final value (it stays up after it)."""
    final = float(v[-1])
    if not final > 0.0:
        raise PowerupError(f"{what} ends at {final:.6g} V: never up")
    level = UP_FRAC * final
    if v[0] >= level:
        raise PowerupError(f"{what} starts at {v[0]:.6g} V, already up: no ramp in the record")
    below = np.nonzero(v < level)[0]
    k = int(below[-1])
    if k == len(v) - 1:  # pragma: no cover - final value is above the level by construction
        raise PowerupError(f"{what} is not up at the end")
    return float(t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k]))


def _start_time(t, v, what):
    """The first time ``v`` rises through START_FRAC of its final value."""
    level = START_FRAC * float(v[-1])
    tc = crossings(t, v, level, "rise")
    if len(tc) == 0:
        raise PowerupError(f"{what} never rises through {level:.6g} V")
    return float(tc[0])


def _rows(t, rstn, sel, thr):
    """Reset release and the row boundaries [t_rel, S_1, ..., S_N] (N whole rows)."""
    rel = crossings(t, rstn, thr, "rise")
    if len(rel) == 0:
        raise PowerupError("rstn never rises: no reset release in the record")
    t_rel = float(rel[0])
    if len(crossings(t, rstn, thr, "fall", after=t_rel)):
        raise PowerupError("rstn falls again after the release")
    starts = crossings(t, sel, thr, "rise", after=t_rel)
    if len(starts) < MIN_ROWS + 1:
        raise PowerupError(f"{max(len(starts) - 1, 0)} whole row(s) after reset release "
                           f"(rows end at the next {CONTROLS[ROW_CONTROL][0]} rise); {MIN_ROWS} needed")
    return t_rel, [t_rel] + [float(s) for s in starts[1:]]


def _check_instants(t, x, thr, bounds):
    """[(row, instant, level_high)] for one control input, see cmd_powerup."""
    t_end = bounds[-1]
    cuts = [bounds[0]]
    for edge in ("rise", "fall"):
        cuts += [float(c) for c in crossings(t, x, thr, edge, after=bounds[0], before=t_end)]
    cuts += bounds[1:]
    cuts = np.unique(np.array(cuts))
    out = []
    for a, b in zip(cuts[:-1], cuts[1:]):
        if b - a < MIN_PHASE:
            continue
        mid = 0.5 * (a + b)
        row = int(np.searchsorted(bounds, mid, side="right")) - 1
        out.append((row, mid, value_at(t, x, mid) > thr))
    return out


def _state(v, vdda):
    if v > HIGH_FRAC * vdda:
        return "high"
    if v < LOW_FRAC * vdda:
        return "low"
    return "undefined"


def cmd_powerup(w):
    """The figures as a list of (name, value); raises PowerupError, MeasureError.

    Reads time, rstn (its maximum is the logic level, half of it the threshold), the six shifter
    inputs rst_l .. shs_l, and for each case C of CASES the supplies vdda_C, vdl_C and the outputs
    named in CONTROLS (OUT, OUTB, and RSTH for rst).

    A row starts at a rise of sel_l, row 0 at the reset release, and runs to the next one. Each
    input is cut into phases at its own crossings and the row boundaries, and the middle of each
    phase of at least MIN_PHASE is a check instant with the input's level there. Every control must
    be high and low in every row. One more instant, IDLE_BEFORE the release, checks the idle state.

    At an instant an output follows if it is above HIGH_FRAC of the case's VDDA when it should be
    high and below LOW_FRAC when it should be low, and is undefined between. A supply is up from its
    last rise through UP_FRAC of its final value.

    rows_to_valid_C is the first row K from which every row follows with both supplies up (the
    number of whole rows if the last one does not), rows_to_valid the worst case and rows_recorded
    the number of whole rows checked.
    undefined_controls and idle_wrong_controls count (case, control) pairs undefined with both
    supplies up, or not following at the idle instant. starts_held and starts_unlatched count
    VDDA-first pairs showing the latch's start, or OUT and OUTB both low, when VDL starts to rise.

    Refused: missing vectors, fewer than MIN_ROWS whole rows, no reset release, VDL not up at the
    release, the wrong supply order, or a VDDA-first output pair showing neither state.
    """
    t, rstn = _need(w, "time", "rstn")
    inputs = dict(zip(CONTROLS, _need(w, *(CONTROLS[c][0] for c in CONTROLS))))
    top = float(np.max(rstn))
    if not top > 0.0:
        raise PowerupError(f"rstn never goes positive (max {top:.6g} V)")
    thr = 0.5 * top
    t_rel, bounds = _rows(t, rstn, inputs[ROW_CONTROL], thr)
    n_rows = len(bounds) - 1
    t_idle = t_rel - IDLE_BEFORE
    if t_idle <= t[0]:
        raise PowerupError("reset release too close to the start of the record")

    # check instants per control, each control high and low in every row
    instants = {}
    for c, x in inputs.items():
        inst = _check_instants(t, x, thr, bounds)
        for r in range(n_rows):
            levels = {lv for row, _, lv in inst if row == r}
            if levels != {True, False}:
                raise PowerupError(f"control {c} is not both high and low in row {r}: "
                                   "the row does not exercise it")
        instants[c] = inst

    figs_case = []
    undefined = 0
    idle_wrong = 0
    held = unlatched = 0
    for case, (order, start) in CASES.items():
        vdda, vdl = _need(w, f"vdda_{case}", f"vdl_{case}")
        outs = {c: list(zip(_need(w, *(f"{p}_{case}" for p, _ in CONTROLS[c][1])),
                            (pol for _, pol in CONTROLS[c][1]), (p for p, _ in CONTROLS[c][1])))
                for c in CONTROLS}
        t_up_a = _up_time(t, vdda, f"vdda_{case}")
        t_up_l = _up_time(t, vdl, f"vdl_{case}")
        t_up = max(t_up_a, t_up_l)
        if t_up_l > t_rel:
            raise PowerupError(f"case {case}: VDL is not up at reset release "
                               f"({t_up_l * 1e6:.4g} us > {t_rel * 1e6:.4g} us)")
        # supply order: the second supply starts to rise only after the first is up
        if order == "vdda_first":
            first, second, t_first_up = "VDDA", vdl, t_up_a
        else:
            first, second, t_first_up = "VDL", vdda, t_up_l
        t_second = _start_time(t, second, f"{'vdl' if order == 'vdda_first' else 'vdda'}_{case}")
        if t_second < t_first_up:
            raise PowerupError(f"case {case}: {first} is not up before the other supply starts "
                               f"({t_first_up * 1e6:.4g} us > {t_second * 1e6:.4g} us)")
        # With VDDA up and VDL absent, the outputs show the latch's start or the unlatched state,
        # OUT and OUTB both low as both latch nodes float up to VDDA with the pull-downs off.
        # Anything else means the start did not reach the latch.
        if order == "vdda_first":
            va = value_at(t, vdda, t_second)
            for c in CONTROLS:
                (p_out, _), (p_outb, _) = CONTROLS[c][1][:2]
                s_out = _state(value_at(t, w[f"{p_out}_{case}"], t_second), va)
                s_outb = _state(value_at(t, w[f"{p_outb}_{case}"], t_second), va)
                if (s_out, s_outb) == (start, "low" if start == "high" else "high"):
                    held += 1
                elif (s_out, s_outb) == ("low", "low"):
                    unlatched += 1
                    print(f"powerup: case {case}: control {c}: latch unlatched when VDL starts "
                          "(OUT and OUTB low)", file=sys.stderr)
                else:
                    raise PowerupError(
                        f"case {case}: control {c} OUT is {s_out} and OUTB {s_outb} (VDDA "
                        f"{va:.4g} V) when VDL starts, neither its start ({start}) nor unlatched: "
                        "the case does not exercise its start")

        bad_rows = set()
        undef_ctrl = set()
        wrong_idle = set()
        for c in CONTROLS:
            checks = [(r, ti, lv) for r, ti, lv in instants[c]]
            checks.append((-1, t_idle, value_at(t, inputs[c], t_idle) > thr))
            for r, ti, lv in checks:
                va = value_at(t, vdda, ti)
                up = ti >= t_up
                follows = up
                for v, pol, _name in outs[c]:
                    s = _state(value_at(t, v, ti), va)
                    if up and s == "undefined":
                        undef_ctrl.add(c)
                    if s != ("high" if lv == pol else "low"):
                        follows = False
                if not follows:
                    if r < 0:
                        wrong_idle.add(c)
                    else:
                        bad_rows.add(r)
        undefined += len(undef_ctrl)
        idle_wrong += len(wrong_idle)
        if (n_rows - 1) in bad_rows:
            k = n_rows
        else:
            k = max(bad_rows) + 1 if bad_rows else 0
        for c in sorted(undef_ctrl | wrong_idle):
            print(f"powerup: case {case}: control {c}: "
                  f"{'undefined' if c in undef_ctrl else ''} "
                  f"{'wrong at idle' if c in wrong_idle else ''}".rstrip(), file=sys.stderr)
        if bad_rows:
            print(f"powerup: case {case}: rows not following: {sorted(bad_rows)}", file=sys.stderr)
        figs_case.append((f"rows_to_valid_{case}", float(k)))

    figs = [("rows_to_valid", max(v for _, v in figs_case))]
    figs += [("undefined_controls", float(undefined)), ("idle_wrong_controls", float(idle_wrong)),
             ("rows_recorded", float(n_rows)), ("starts_held", float(held)),
             ("starts_unlatched", float(unlatched))]
    return figs + figs_case
