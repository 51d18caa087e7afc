#!/usr/bin/env python3
"""Slope detector decisions on the transistor analog path at the trained codes, against the model's detector."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane  # noqa: E402
from rx import model, prbs, spice, training, wave as waves  # noqa: E402

# weight codes: none, all boost, and the trained weight with six codes either side
UNDER = 0
OVER = 63
AROUND = 6
NEAR_CASES = ("below", "near", "above")
SETTLE_WORDS = 1
COUNTED_WORDS = 5
# 4 ps, as the lane's fast corners run: at 6 ps the run stopped with too small a time step at tt_25c with the
# trained trims, 7.2 ns in, on a trim driver beside a slicer clock edge. A run that stops is made again at 3 ps.
STEP = 4e-12
RETRY_STEP = 3e-12
# The bits start almost at once: with the light at its average the signal sits inside the window, and every
# nanosecond of that drives the integrators toward up.
BITS_START = 0.1e-9
# up is read this long after each rising edge of ck_word, and the run ends just after the last reading.
# The SR latch holds up for the whole word and settles about 65 ps after the edge at tt_25c, so the rest
# of the last word serves no figure.
READ = 0.25e-9
TAIL = 0.05e-9
WIRE = "{0.15f*wire_scale}"
BIAS_OUTPUTS = ["ibias_s2d", "ibias_vga", "ibias_flat1", "ibias_flat2", "ibias_boost1", "ibias_boost2", "ibias_mix",
                "ibias_slope", "ibias_ladder"]


def weights(trained):
    return {"under": UNDER, "below": max(trained - AROUND, 0), "near": trained,
            "above": min(trained + AROUND, 63), "over": OVER}


def disagreements(found, shares, cases=NEAR_CASES):
    """Cases where the transistor detector's majority of words and the model's up share at one half differ."""
    return sum((found[case][0] > COUNTED_WORDS / 2) != (shares[case] >= 0.5) for case in cases)


def driven(name, value, width, suffix=""):
    """Kit inverters on one static code, as the lane drives it."""
    lines = []
    for position, bit in zip(reversed(range(width)), lane.bits_of(value, width)):
        tie = "0" if bit else "vdrv"
        lines.append(f"xd_{name}{position}{suffix} 0 vdrv {tie} {name}{position}{suffix} {lane.DRIVER}")
    return lines


def front(codes):
    """rx_front up to the VGA output, with its bias cell, codes and enables."""
    offset = " ".join(f"offset_code{n}" for n in reversed(range(7)))
    gain = " ".join(f"gain{n}" for n in reversed(range(5)))
    return "\n".join([
        ".options rshunt=1e9",
        "vsup vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        *driven("offset_code", codes["offset"], 7),
        *driven("gain", codes["gain"], 5),
        "venb enb 0 0",
        "vholdb holdb 0 {vdd}",
        f"xd_en_fe 0 vdrv enb en_fe {lane.DRIVER}",
        f"xd_hold 0 vdrv holdb hold {lane.DRIVER}",
        "xpd light pad 0 photodiode_low",
        "xtia pad tia_out en_fe vdd 0 tia",
        "xref ref_out hold en_fe vdd 0 tia_ref",
        f"xs2d tia_out ref_out s2d_outp s2d_outn pad {offset} hold en_fe ibias_s2d vdd 0 s2d",
        f"xvga s2d_outp s2d_outn vga_outp vga_outn {gain} en_eq_1 ibias_vga vdd 0 vga",
        *(f"cw_{node} {node} 0 {WIRE}"
          for node in ("tia_out", "ref_out", "s2d_outp", "s2d_outn", "vga_outp", "vga_outn")),
        lane.word_clock(),
    ])


def back(index, weight, codes):
    """One CTLE at its weight with both slicers, the clock buffer, the level slicer, the ladder and the detector,
    on a bias cell of its own.

    The first hangs on the VGA and shares its bias cell and enables with the front end, exactly as in rx_front.
    The others take the VGA output through unity sources, so the VGA carries one CTLE, as in the lane.
    """
    tag = f"_{index}"
    first = index == 1
    bias = [f"{name}{tag}" for name in BIAS_OUTPUTS]
    if first:
        bias[:2] = ["ibias_s2d", "ibias_vga"]
    inputs = "vga_outp vga_outn" if first else f"ctle_inp{tag} ctle_inn{tag}"
    sref = " ".join(f"sref{n}{tag}" for n in reversed(range(4)))
    weight_bits = " ".join(f"weight{n}{tag}" for n in reversed(range(6)))

    def trims(side):
        return " ".join(f"trim_{side}{n}{tag}" for n in reversed(range(5)))

    lines = [
        f"* weight code {weight}",
        *driven("weight", weight, 6, tag),
        *driven("trim_even", codes.get("trim_even", 0), 5, tag),
        *driven("trim_odd", codes.get("trim_odd", 0), 5, tag),
        *driven("sref", codes.get("sref", lane.SREF), 4, tag),
        *(f"xd_{name}{tag} 0 vdrv enb {name}{tag} {lane.DRIVER}" for name in ("en_bias", "en_eq", "en_clk")),
        f"iref{tag} vdd iref{tag} {{0.35/(17.5k*rscale)}}",
        f"xbias{tag} iref{tag} {' '.join(bias)} en_bias{tag} vdd 0 bias",
        *(f"cw_{name.removesuffix(tag)}{tag} {name} 0 {WIRE}" for name in bias[:7]),
    ]
    if not first:
        lines += [f"ectlep{tag} ctle_inp{tag} 0 vga_outp 0 1", f"ectlen{tag} ctle_inn{tag} 0 vga_outn 0 1"]
    lines += [
        f"xctle{tag} {inputs} ctle_outp{tag} ctle_outn{tag} {weight_bits} en_eq{tag} {' '.join(bias[2:7])} vdd 0 ctle",
        f"rckp{tag} ckp_src ckp{tag} 50",
        f"rckn{tag} ckn_src ckn{tag} 50",
        f"xclk{tag} ckp{tag} ckn{tag} ck0{tag} ck180{tag} ckdiv{tag} en_clk{tag} vdd 0 clkbuf",
        f"xeven{tag} ctle_outp{tag} ctle_outn{tag} ck0{tag} d0{tag} d0b{tag} {trims('even')} vdd 0 slicer",
        f"xodd{tag} ctle_outp{tag} ctle_outn{tag} ck180{tag} d180{tag} d180b{tag} {trims('odd')} vdd 0 slicer",
        f"xladder{tag} {bias[8]} vhp{tag} vhn{tag} vlp{tag} vln{tag} refp{tag} refn{tag} en_eq{tag} vdd 0 ref_ladder",
        f"xlevel{tag} ctle_outp{tag} ctle_outn{tag} refp{tag} refn{tag} ck0{tag} lv{tag} lvb{tag} en_clk{tag} vdd 0 "
        "level_slicer",
        f"xslope{tag} ctle_outp{tag} ctle_outn{tag} vhp{tag} vhn{tag} vlp{tag} vln{tag} ck_word {sref} up{tag} "
        f"en_eq{tag} {bias[7]} vdd 0 slope_det",
    ]
    return "\n".join(lines)


def clocks():
    """ckp and ckn as the lane makes them; each clock buffer takes them through a 50 Ohm of its own."""
    return "\n".join(line for line in lane.clock_sources(0.0).split("\n") if line.startswith("b"))


def run(setup, codes, cases):
    """(up words, share inside the window) of every case, up read READ after each rising edge of ck_word.

    Every weight code has its own CTLE and everything behind it, all on one front end in one run, because
    the front end does not depend on the weight.
    """
    first = int(np.ceil((BITS_START + SETTLE_WORDS * lane.WORD) / lane.WORD - 0.5))
    edges = (np.arange(first, first + COUNTED_WORDS) + 0.5) * lane.WORD
    tstop = edges[-1] + READ + TAIL
    bits = prbs.prbs(7, int(np.ceil((tstop - BITS_START) / lane.UNIT)) + 1)
    indices = {case: index for index, case in enumerate(cases, start=1)}
    probes = ["v(ck_word)"]
    for index in indices.values():
        probes += [f"v(ctle_outp_{index})", f"v(ctle_outn_{index})", f"v(up_{index})"]
    table = setup.folder / "weights.txt"
    for step in (STEP, RETRY_STEP):
        body = "\n".join([
            front(codes), lane.photocurrent(bits, BITS_START), clocks(),
            *(back(index, cases[case], codes) for case, index in indices.items()),
            f".ic v(xs2d.trim)={codes['trim']:.6g}",
            *(lane.detector_start(f"xslope_{index}", codes["integrator"]) for index in indices.values()),
            *lane.tran_lines(tstop, probes, table, max_step=step),
        ])
        try:
            spice.run(setup.deck("weights", body))
            break
        except spice.SimulationError as error:
            if step == RETRY_STEP or "timestep too small" not in str(error).lower():
                raise
            setup.retries.append(str(error))
            print(f"weights at {setup.corner}: stopped with a {step * 1e12:.0f} ps largest step; "
                  f"run again with {RETRY_STEP * 1e12:.0f} ps", file=sys.stderr)
    wave = lane.read_table(table, probes, tstop, "weights")
    found = waves.rising_edges(wave["time"], wave["v(ck_word)"], setup.vdd / 2, edges[0] - lane.WORD / 4)
    if found.size != COUNTED_WORDS or np.max(np.abs(found - edges)) > lane.WORD / 4:
        raise lane.LaneError(f"ck_word rose at {found}, not at the {COUNTED_WORDS} edges expected")
    counted = wave["time"] > edges[0] - lane.WORD / 2
    grid = np.arange(wave["time"][counted][0], wave["time"][-1], 0.5e-12)
    results = {}
    for case, index in indices.items():
        levels = np.interp(edges + READ, wave["time"], wave[f"v(up_{index})"])
        if np.any((levels > 0.2 * setup.vdd) & (levels < 0.8 * setup.vdd)):
            raise lane.LaneError(f"{case}: up sat between the rails at a reading")
        up = levels > setup.vdd / 2
        diff = wave[f"v(ctle_outp_{index})"] - wave[f"v(ctle_outn_{index})"]
        inside = np.abs(np.interp(grid, wave["time"], diff)) < 0.075
        results[case] = (int(up.sum()), float(inside.mean()))
    return results


def sign(corner, folder, signoff):
    # the lane's own training on the corner's model, whose block runs the lane and model benches share
    params, codes, _, _ = lane.trained_codes(corner, folder, signoff)
    setup = lane.Setup(corner, folder, signoff)
    codes["trim"], codes["integrator"] = lane.settle(setup, codes, detector=True)
    cases = weights(codes["weight"])
    found = run(setup, codes, cases)
    measured = model.load(params)
    shares = {case: model.detector_reading(measured, codes["gain"], cases[case], "low", sref=codes["sref"])[1]
              for case in NEAR_CASES}
    figures = {}
    for case, (up, share) in found.items():
        figures[f"up_words_{case}"] = up
        figures[f"up_share_{case}"] = up / COUNTED_WORDS
        figures[f"window_share_{case}"] = share
        figures[f"weight_{case}"] = cases[case]
    for case in NEAR_CASES:
        figures[f"model_up_share_{case}"] = shares[case]
    figures["near_disagreements"] = disagreements(found, shares)
    figures["words"] = COUNTED_WORDS
    figures["step_retries"] = len(setup.retries)
    figures["sign_flips"] = int(found["under"][0] > COUNTED_WORDS / 2 and found["over"][0] < COUNTED_WORDS / 2)
    for name in ("offset", "gain", "sref"):
        figures[f"{name}_code"] = codes[name]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--signoff", action="store_true", help="take corner, header and cells from signoff")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    corner = os.environ["SIGNOFF_CORNER"] if args.signoff else args.corner
    folder = os.environ["SIGNOFF_DIR"] if args.signoff else (args.folder or spice.BUILD / "slope_sign" / corner)
    try:
        figures = sign(corner, folder, args.signoff)
    except (spice.SimulationError, lane.LaneError, training.LogicError, model.ModelError, OSError, ValueError) as error:
        print(f"slope_sign failed at {corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
