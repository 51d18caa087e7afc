"""Block runs that give the statistical model its parameters, each in a run folder of its own."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rx import prbs, slope, spice, wave
from rx.run import expand

ROOT = spice.ROOT
DRIVER = "INVx1_ASAP7_75t_R"
LEAVES = ["tia", "tia_ref", "s2d", "vga", "ctle_flat", "ctle_boost", "ctle_mix", "slicer", "level_slicer",
          "ref_ladder", "slope_det", "clkbuf", "dff", "bias"]
AVERAGE = 150e-6
TRIM = "xfront.xs2d.trim"
REFERENCE = "xfront.xs2d.vtr"
FILTER = "xfront.ref_out"
S2D = "v(xfront.s2d_outp)-v(xfront.s2d_outn)"
VGA = "v(xfront.vga_outp)-v(xfront.vga_outn)"
CTLE = "v(ctle_outp)-v(ctle_outn)"

# AC grid of every block run, 10 kHz to 100 GHz
AC = "dec 20 1e4 1e11"
SEEDS = 8
SEED_BASE = 2026
IDLE_CORNER = "ff_105c"
IDLE_LENGTH = 100e-6
TRIM_CODE_STEP_UA = 0.02
# signoff runs several benches side by side, so more ngspice processes here would only contend
WORKERS = 2


class BlockError(RuntimeError):
    pass


class Runs:
    """The corner's header and cells, and ngspice runs in folders of their own under one folder."""

    def __init__(self, corner, folder, signoff):
        self.corner = corner
        self.folder = Path(folder).resolve()
        self.setup = slope.Setup(corner, self.folder, signoff, LEAVES, [DRIVER])
        self.vdd = self.setup.vdd
        self.levels = "\n".join([f".include {ROOT / 'channel' / 'photodiode.spice'}",
                                 expand(ROOT / "spice" / "ctle.spice"),
                                 expand(ROOT / "spice" / "rx_afe.spice"),
                                 expand(ROOT / "benches" / "ctle_load.spice")]) + "\n"
        self.cpu = {}

    def run(self, name, body, header=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        if header is None:
            return self.setup.run(name, body, extra=self.levels, folder=folder)
        # another corner's models with the same cells, for the idle leak
        (folder / "header.spice").write_text(header)
        path = folder / f"{name}.sp"
        path.write_text(f"* {name}\n.include {folder / 'header.spice'}\n.include {self.folder / 'cells.spice'}\n"
                        f"{self.levels}{body}\n.end\n")
        return spice.run(path)

    def table(self, name, file, columns=None):
        data = np.loadtxt(self.folder / name / file, ndmin=2)
        if data.size == 0 or (columns and data.shape[1] < columns):
            raise BlockError(f"{name}: {file} holds no table")
        return data


def measured(text, names, run):
    found = spice.measures(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{run} printed no {', '.join(missing)}")
    return found


# decks

def code_drivers(name, width, param):
    """Kit inverters driving a code from a .param, so alterparam can change it between analyses."""
    lines = []
    for position in range(width):
        bit = f"(floor({param}/{2 ** position})-2*floor({param}/{2 ** (position + 1)}))"
        lines += [f"v{name}{position}_in {name}{position}_in 0 {{vdd*(1-{bit})}}",
                  f"x{name}{position} 0 vdrv {name}{position}_in {name}{position} {DRIVER}"]
    return lines


def enable_drivers(enabled=True, hold=True):
    lines = [f"venb enb 0 {'0' if enabled else '{vdd}'}", f"vholdb holdb 0 {'0' if hold else '{vdd}'}"]
    lines += [f"xd_{name} 0 vdrv enb {name} {DRIVER}" for name in ("en_bias", "en_fe", "en_eq", "en_clk")]
    lines.append(f"xd_hold 0 vdrv holdb hold {DRIVER}")
    return lines


def front(code, gain, weight, hold, light="dc 150u"):
    """rx_front on the low-bias photodiode with the lane's CTLE load, clocks parked low; codes as .params."""
    ports = ["pad", "iref", *(f"offset_code{n}" for n in reversed(range(7))), *(f"gain{n}" for n in reversed(range(5))),
             *(f"weight{n}" for n in reversed(range(6))), "en_bias", "en_fe", "en_eq", "hold", "ctle_outp", "ctle_outn",
             "ibias_slope", "ibias_ladder", "vdd", "0"]
    lines = [".options rshunt=1e9", "vsup vdd 0 {vdd}", "vdrv vdrv 0 {vdd}", "iref vdd iref {0.35/(17.5k*rscale)}",
             f".param code={code} gain={gain} weight={weight}",
             f"iph light 0 {light}", "xpd light pad 0 photodiode_low",
             *code_drivers("offset_code", 7, "code"), *code_drivers("gain", 5, "gain"),
             *code_drivers("weight", 6, "weight"), *enable_drivers(True, hold),
             "xfront " + " ".join(ports) + " rx_front",
             f"xck 0 vdd vdd ck_low {DRIVER}",
             "xload ctle_outp ctle_outn ck_low ck_low ck_low ibias_slope ibias_ladder en_eq vdd 0 ctle_load",
             ".nodeset v(xload.d0)=0 v(xload.d0b)={vdd} v(xload.d180)=0 v(xload.d180b)={vdd} v(xload.lv)=0 "
             "v(xload.lvb)={vdd}",
             "cw_outp ctle_outp 0 {0.15f*wire_scale}", "cw_outn ctle_outn 0 {0.15f*wire_scale}"]
    return lines


def ac_table(name, folder, probes):
    """wrdata of the real and imaginary parts of each probe, for an AC run."""
    path = folder / name / f"{name}_ac.txt"
    columns = " ".join(f"real({probe}) imag({probe})" for probe in probes)
    return path, ["set wr_singlescale", f"wrdata {path} {columns}"]


def complex_columns(data, count):
    """(frequency, [complex column for each probe]) of a table written by ac_table."""
    frequency = data[:, 0]
    return frequency, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


# front end: offset relation, transfer, noise and trim loop

OFFSET_CODES = (60, 84)
TRIM_DELTA = 0.02


def held_offset_run(runs, code, delta=0.0):
    """Held s2d offset at one offset code, with the trim node delta above its reference."""
    name = f"offset_{code}" + ("_trim" if delta else "")
    body = "\n".join(front(code, 31, 32, hold=True) + [
        "etrim trim_ref 0 xfront.xs2d.vtr 0 1", f"vtrim {TRIM} trim_ref dc {delta}",
        ".control", "op", f"let held = {S2D}", "let cm = (v(ctle_outp)+v(ctle_outn))/2",
        f"let trim_v = v({TRIM})", 'echo "held = $&held"', 'echo "cm = $&cm"', 'echo "trim_v = $&trim_v"', ".endc"])
    return measured(run_klu(runs, name, [body]), ["held", "cm", "trim_v"], name)


def offset_jobs(codes=OFFSET_CODES):
    """(code, delta) of the three held runs: both codes at the reference, then the first with the trim moved."""
    return [(codes[0], 0.0), (codes[1], 0.0), (codes[0], TRIM_DELTA)]


def offset_results(found, codes=OFFSET_CODES):
    """{code: offset in V}, the offset with the trim moved, the CTLE output common mode and the held trim voltage."""
    return {codes[0]: found[0]["held"], codes[1]: found[1]["held"]}, found[2]["held"], found[0]["cm"], found[0]["trim_v"]


def offset_runs(runs, codes=OFFSET_CODES, trim_step=TRIM_CODE_STEP_UA):
    """Held s2d offset at two offset codes, with the trim at its reference and, at the first, 20 mV above it."""
    jobs = offset_jobs(codes)
    with ThreadPoolExecutor(max_workers=min(len(jobs), WORKERS)) as pool:
        found = list(pool.map(lambda job: held_offset_run(runs, *job), jobs))
    return offset_results(found, codes)


def run_klu(runs, name, lines):
    """A deck under KLU, made again with the default solver where KLU fails."""
    try:
        return runs.run(name, "\n".join([".options klu", *lines]))
    except spice.SimulationError:
        return runs.run(name, "\n".join(lines))


def transfer_run(runs, index, code, gain, weight, noise=False):
    """AC from a current at the pad (photodiode passive, hold=1, trim at its reference) to the s2d, VGA and
    CTLE outputs; with noise, the s2d output noise too."""
    name = f"ac_{index:02d}_g{gain}_w{weight}"
    probes = [f"v(xfront.s2d_outp)-v(xfront.s2d_outn)", f"v(xfront.vga_outp)-v(xfront.vga_outn)",
              "v(ctle_outp)-v(ctle_outn)", "v(pad)"]
    _, write = ac_table(name, runs.folder, [f"({probe})" for probe in probes])
    control = [".control", f"ac {AC}", *write]
    if noise:
        noise_path = runs.folder / name / f"{name}_noise.txt"
        control += ["alter r.xpd.rdrift noisy=0", "alter r.xpd.rtail1 noisy=0", "alter r.xpd.rtail2 noisy=0",
                    "alter r.xpd.rtail3 noisy=0",
                    f"noise v(xfront.s2d_outp, xfront.s2d_outn) ipad {AC}", "setplot noise1",
                    "set wr_singlescale", f"wrdata {noise_path} onoise_spectrum inoise_spectrum"]
    lines = front(code, gain, weight, hold=True) + [
        "ipad 0 pad dc 0 ac 1", "etrim xfront.xs2d.trim 0 xfront.xs2d.vtr 0 1", *control, ".endc"]
    # KLU takes about a third off the operating point, but breaks .noise and can fail an operating point
    if noise:
        runs.run(name, "\n".join(lines))
    else:
        run_klu(runs, name, lines)
    frequency, columns = complex_columns(runs.table(name, f"{name}_ac.txt", 9), 4)
    result = {"frequency": frequency, "s2d": columns[0], "vga": columns[1], "ctle": columns[2], "pad": columns[3],
              "gain": gain, "weight": weight}
    if noise:
        data = runs.table(name, f"{name}_noise.txt", 3)
        result["noise_frequency"] = data[:, 0]
        result["s2d_noise"] = data[:, 1]
        result["pad_noise"] = data[:, 2]
    return result


def transfer_curve_run(runs, code, gain, weight, reach=80e-6, points=41):
    """Large-signal transfer of the VGA and CTLE at their codes: a DC sweep of the current at the pad about the
    average (hold=1, trim at its reference), s2d output against CTLE output."""
    name = f"curve_g{gain}_w{weight}"
    path = runs.folder / name / f"{name}_dc.txt"
    control = [".control", f"dc ipad {-reach:.4e} {reach:.4e} {2 * reach / (points - 1):.4e}", "set wr_singlescale",
               f"wrdata {path} v(xfront.s2d_outp)-v(xfront.s2d_outn) v(ctle_outp)-v(ctle_outn)", ".endc"]
    body = "\n".join(front(code, gain, weight, hold=True) + [
        "ipad 0 pad dc 0", "etrim xfront.xs2d.trim 0 xfront.xs2d.vtr 0 1", *control])
    runs.run(name, body)
    data = runs.table(name, f"{name}_dc.txt")
    return data[:, 1], data[:, 2]


def large_signal_run(runs, code, gain, weight, bias="low", swing=100e-6, frequency=4e9):
    """Gain from the light to the CTLE output for a sine of the lane's modulation, over the small-signal gain.

    rx_front on the photodiode of the given bias (hold=1, trim at its reference, the lane's comparators as the
    CTLE's load, clocks parked) first takes an AC run and then a transient with the sine on the average light.
    The CTLE's boost stages swing more inside than at its output, so the ratio falls below 1 where the output's
    DC sweep is still linear.
    """
    name = f"large_signal_{bias}_g{gain}_w{weight}"
    folder = runs.folder / name
    ac_path, tran_path = folder / f"{name}_ac.txt", folder / f"{name}_tran.txt"
    light = f"dc 150u ac 1 sin(150u {swing / 2:.4e} {frequency:.4e} 0.1n)"
    lines = [line.replace("photodiode_low", f"photodiode_{bias}") for line in front(code, gain, weight, True, light)]
    period = 1 / frequency
    # one period is fitted, from 0.45 ns, where the front end has settled from the sine's start; a 4 ps
    # largest step (about 60 points a period) gave the fitted amplitude of a 2 ps step to 0.02 % at tt_25c
    # (gain 31, weight 12) in 47 rather than 121 CPU s
    start = 0.45e-9
    stop = start + period
    # Gear, not the trapezoidal rule: the comparators of the CTLE's load switch on every crossing of the sine,
    # and with the trapezoidal rule the Newton iterations a time point ran from 14 to 26 with the solver and
    # the bias (21 to 62 CPU s at tt_25c), where Gear without KLU took 11 to 14 (23 to 25 s) for a k_LS
    # 0.1 % apart. KLU comes on top, with the default solver again where its operating point fails.
    control = [".options method=gear", ".control", f"ac lin 1 {frequency:.4e} {frequency:.4e}", "set wr_singlescale",
               f"wrdata {ac_path} real(v(ctle_outp)-v(ctle_outn)) imag(v(ctle_outp)-v(ctle_outn))",
               f"tran 1p {stop:.4e} 0 4p", f"wrdata {tran_path} v(ctle_outp)-v(ctle_outn)", ".endc"]
    run_klu(runs, name, lines + ["etrim xfront.xs2d.trim 0 xfront.xs2d.vtr 0 1", *control])
    small = runs.table(name, ac_path.name)[0]
    small_gain = abs(complex(small[1], small[2]))
    table = runs.table(name, tran_path.name)
    time = table[:, 0]
    late = time >= start
    if late.sum() < 20:
        raise BlockError(f"{name}: the transient holds too few points after {start * 1e9:.2f} ns")
    basis = np.vstack([np.sin(2 * np.pi * frequency * time[late]), np.cos(2 * np.pi * frequency * time[late]),
                       np.ones(late.sum())]).T
    fit = np.linalg.lstsq(basis, table[late, 1], rcond=None)[0]
    return math.hypot(fit[0], fit[1]) / (small_gain * swing / 2)


def trim_loop_run(runs, code):
    """AC with the trim loop closed (hold=0): the low corner of the s2d response is the loop's corner."""
    name = "trim_loop"
    probes = [f"({S2D})"]
    _, write = ac_table(name, runs.folder, probes)
    body = "\n".join(front(code, 31, 32, hold=False) + [
        "ipad 0 pad dc 0 ac 1", ".control", "ac dec 20 1e3 1e9", *write,
        "op", f"let settled = {S2D}", f"let trim_v = v({TRIM})", f"let reference_v = v({REFERENCE})",
        f"let filter_v = v({FILTER})",
        'echo "settled = $&settled"', 'echo "trim_v = $&trim_v"', 'echo "reference_v = $&reference_v"',
        'echo "filter_v = $&filter_v"', ".endc"])
    found = measured(run_klu(runs, name, [body]), ["settled", "trim_v", "reference_v", "filter_v"], name)
    frequency, (closed,) = complex_columns(runs.table(name, f"{name}_ac.txt", 3), 1)
    return frequency, closed, found


def chain_noise_run(runs, code, gain, weight, name="chain_noise"):
    """Output noise of the whole analog path at the CTLE output, and the transfer from the pad to it."""
    noise_path = runs.folder / name / f"{name}_noise.txt"
    body = "\n".join(front(code, gain, weight, hold=True) + [
        "ipad 0 pad dc 0 ac 1", "etrim xfront.xs2d.trim 0 xfront.xs2d.vtr 0 1", ".control",
        "alter r.xpd.rdrift noisy=0", "alter r.xpd.rtail1 noisy=0", "alter r.xpd.rtail2 noisy=0",
        "alter r.xpd.rtail3 noisy=0",
        f"noise v(ctle_outp, ctle_outn) ipad {AC}", "setplot noise1",
        "set wr_singlescale", f"wrdata {noise_path} onoise_spectrum inoise_spectrum", ".endc"])
    runs.run(name, body)
    data = runs.table(name, f"{name}_noise.txt", 3)
    return data[:, 0], data[:, 1]


# mismatch: VGA and CTLE offset, slicer offsets and the trim step

def ctle_copy(cells, seed_name, rng):
    """Mismatch copies of the VGA and of the CTLE's five cells, and a ctle level that uses them."""
    texts = []
    names = {}
    for cell, copies in (("vga", ["vga"]), ("ctle_flat", ["flat1", "flat2"]), ("ctle_boost", ["boost1", "boost2"]),
                         ("ctle_mix", ["mix"])):
        block = slope.subcircuit(cells, cell)
        for copy in copies:
            new = f"{copy}_{seed_name}"
            text, _ = slope.with_mismatch(block, new, rng)
            texts.append(text)
            names[copy] = new
    level = f"""
.subckt ctle_{seed_name} inp inn outp outn weight5 weight4 weight3 weight2 weight1 weight0 en
+ ibias_flat1 ibias_flat2 ibias_boost1 ibias_boost2 ibias_mix vdd vss
xflat1 inp inn flat1p flat1n en ibias_flat1 vdd vss {names['flat1']}
xflat2 flat1p flat1n flatp flatn en ibias_flat2 vdd vss {names['flat2']}
xboost1 inp inn boost1p boost1n en ibias_boost1 vdd vss {names['boost1']}
xboost2 boost1p boost1n boostp boostn en ibias_boost2 vdd vss {names['boost2']}
xmix flatp flatn boostp boostn outp outn weight5 weight4 weight3 weight2 weight1 weight0 en ibias_mix vdd vss {names['mix']}
.ends"""
    return "\n".join(texts) + level, names["vga"]


def equaliser_offset_run(runs, rngs, gain=31, weight=32):
    """DC output offset of the VGA and CTLE, mismatched, one chain a seed, inputs shorted at the s2d common mode."""
    name = "equaliser_mismatch"
    lines = [".options rshunt=1e9", "vsup vdd 0 {vdd}", "vdrv vdrv 0 {vdd}",
             f".param gain={gain} weight={weight}", *code_drivers("gain", 5, "gain"),
             *code_drivers("weight", 6, "weight"), *enable_drivers(True, True), "vcm cm 0 {vdd-0.16}"]
    gains = " ".join(f"gain{n}" for n in reversed(range(5)))
    weights = " ".join(f"weight{n}" for n in reversed(range(6)))
    for index, rng in enumerate(rngs):
        seed = f"s{index}"
        text, vga = ctle_copy(runs.setup.cells, seed, rng)
        lines += [text,
                  f"iref_{seed} vdd iref_{seed} {{0.35/(17.5k*rscale)}}",
                  f"xbias_{seed} iref_{seed} b_s2d_{seed} b_vga_{seed} b_f1_{seed} b_f2_{seed} b_b1_{seed} b_b2_{seed} "
                  f"b_mix_{seed} b_slope_{seed} b_ladder_{seed} en_bias vdd 0 bias",
                  f"nload_{seed} b_s2d_{seed} b_s2d_{seed} 0 0 nmos_lvt l=21n nfin=5",
                  f"nslope_{seed} b_slope_{seed} b_slope_{seed} 0 0 nmos_lvt l=21n nfin=5",
                  f"nladder_{seed} b_ladder_{seed} b_ladder_{seed} 0 0 nmos_lvt l=21n nfin=5",
                  f"rinp_{seed} cm inp_{seed} {{250*rscale}}", f"rinn_{seed} cm inn_{seed} {{250*rscale}}",
                  f"xvga_{seed} inp_{seed} inn_{seed} vp_{seed} vn_{seed} {gains} en_eq b_vga_{seed} vdd 0 {vga}",
                  f"xctle_{seed} vp_{seed} vn_{seed} op_{seed} on_{seed} {weights} en_eq b_f1_{seed} b_f2_{seed} "
                  f"b_b1_{seed} b_b2_{seed} b_mix_{seed} vdd 0 ctle_{seed}"]
    prints = [f'let offset_{k} = v(op_s{k})-v(on_s{k})' for k in range(len(rngs))]
    echoes = [f'echo "offset_{k} = $&offset_{k}"' for k in range(len(rngs))]
    body = "\n".join(lines + [".control", "op", *prints, *echoes, ".endc"])
    found = measured(runs.run(name, body), [f"offset_{k}" for k in range(len(rngs))], name)
    return np.array([found[f"offset_{k}"] for k in range(len(rngs))])


SERVO_FAST = 12
SERVO_SLOW = 8
SERVO_AVERAGE = 6
CYCLE = 125e-12


def slicer_offset_run(runs, rngs, trim_code=15):
    """Trip points of mismatched slicers (trim 0) and of a matched one at +trim_code, by a servo on the decisions.

    The servo moves the input 2 mV a cycle, then 0.5 mV, against each decision; the trip point is the mean
    input over the last cycles. The matched slicer at trim 0 sits at zero by symmetry, so its code's trip
    point over the code is the trim step.
    """
    name = "slicer_mismatch"
    cells = runs.setup.cells
    block = slope.subcircuit(cells, "slicer")
    fast_end = 0.1e-9 + SERVO_FAST * CYCLE
    stop = fast_end + SERVO_SLOW * CYCLE
    lines = [".options klu", ".param vcm={vdd-0.16}", "vdd vdd 0 {vdd}",
             "vckp ckp_source 0 pulse(0 {vdd} 100p 18.75p 18.75p 43.75p 125p)",
             "vckn ckn_source 0 pulse(0 {vdd} 162.5p 18.75p 18.75p 43.75p 125p)",
             "rckp ckp_source ckp 50", "rckn ckn_source ckn 50",
             "vhigh high 0 {vdd}", "vlow low 0 0",
             f"xone 0 vdd low one {DRIVER}", f"xzero 0 vdd high zero {DRIVER}",
             "xbuf ckp ckn ck0 ck180 ckdiv one vdd 0 clkbuf"]
    units = [(f"s{k}", f"slicer_s{k}", "zero zero zero zero zero") for k in range(len(rngs))]
    units.append(("trim", "slicer", "one " + " ".join("one" if (trim_code >> b) & 1 else "zero" for b in (3, 2, 1, 0))))
    ics = []
    for index, rng in enumerate(rngs):
        text, _ = slope.with_mismatch(block, f"slicer_s{index}", rng)
        lines.append(text)
    for index, (unit, cell, trims) in enumerate(units):
        clock = "ck0" if index % 2 == 0 else "ck180"
        rate = f"(time < {fast_end:.4e} ? {16e-6:.4e} : {4e-6:.4e})/{{vdd}}"
        lines += [f"bservo_{unit} vin_{unit} 0 i={rate}*(v(q_{unit})-v(qb_{unit}))",
                  f"cservo_{unit} vin_{unit} 0 1p",
                  f"bp_{unit} sp_{unit} 0 v=vcm+v(vin_{unit})/2", f"bn_{unit} sn_{unit} 0 v=vcm-v(vin_{unit})/2",
                  f"rp_{unit} sp_{unit} inp_{unit} {{420*rscale}}", f"rn_{unit} sn_{unit} inn_{unit} {{420*rscale}}",
                  f"x_{unit} inp_{unit} inn_{unit} {clock} q_{unit} qb_{unit} {trims} vdd 0 {cell}",
                  f"cq_{unit} q_{unit} 0 1f", f"cqb_{unit} qb_{unit} 0 1f"]
        ics += [f"v(vin_{unit})=0", f"v(q_{unit})=0", f"v(qb_{unit})={{vdd}}"]
    lines.append(".ic " + " ".join(ics))
    start = stop - SERVO_AVERAGE * CYCLE
    measures = [f"meas tran trip_{unit} avg v(vin_{unit}) from={start:.4e} to={stop:.4e}" for unit, _, _ in units]
    body = "\n".join(lines + [f".tran 0.5p {stop:.4e} 0 2p uic", ".control", "run", *measures, ".endc"])
    found = measured(runs.run(name, body), [f"trip_{unit}" for unit, _, _ in units], name)
    trips = np.array([found[f"trip_s{k}"] for k in range(len(rngs))])
    return trips, found["trip_trim"] / trim_code


LEVEL_SPAN = (0.138, 0.162)
LEVEL_STEPS = 8


def level_threshold_run(runs):
    """Trip point of the level slicer, beside both data slicers on its inputs, against a +150 mV reference.

    The input rises across the reference 3 mV a cycle and falls back. The threshold is the mean of the two
    trip points, each halfway between the last input on one side and the first on the other.
    """
    name = "level_threshold"
    low, high = LEVEL_SPAN
    start = 0.5e-9
    rise_end = start + LEVEL_STEPS * CYCLE
    stop = rise_end + LEVEL_STEPS * CYCLE
    table = runs.folder / name / f"{name}.txt"
    lines = [".options klu", ".param vcm={vdd-0.16}", "vdd vdd 0 {vdd}",
             "vckp ckp_source 0 pulse(0 {vdd} 100p 18.75p 18.75p 43.75p 125p)",
             "vckn ckn_source 0 pulse(0 {vdd} 162.5p 18.75p 18.75p 43.75p 125p)",
             "rckp ckp_source ckp 50", "rckn ckn_source ckn 50",
             "vhigh high 0 {vdd}", "vlow low 0 0",
             f"xone 0 vdd low one {DRIVER}", f"xzero 0 vdd high zero {DRIVER}",
             "xbuf ckp ckn ck0 ck180 ckdiv one vdd 0 clkbuf",
             "cw_ck0 ck0 0 {0.15f*wire_scale}", "cw_ck180 ck180 0 {0.15f*wire_scale}",
             "vrefp refp 0 {vcm+0.075}", "vrefn refn 0 {vcm-0.075}",
             f"vdiff diff 0 pwl(0 {low} {start:.4e} {low} {rise_end:.4e} {high} {stop:.4e} {low})",
             "bp sp 0 v={vcm}+v(diff)/2", "bn sn 0 v={vcm}-v(diff)/2",
             "rp sp inp {420*rscale}", "rn sn inn {420*rscale}",
             "xlevel inp inn refp refn ck0 q qb one vdd 0 level_slicer",
             "xeven inp inn ck0 d0 d0b zero zero zero zero zero vdd 0 slicer",
             "xodd inp inn ck180 d180 d180b zero zero zero zero zero vdd 0 slicer",
             "cq q 0 1f", "cqb qb 0 1f", "cd0 d0 0 1f", "cd180 d180 0 1f",
             ".ic v(q)=0 v(qb)={vdd} v(d0)=0 v(d0b)={vdd} v(d180)=0 v(d180b)={vdd}"]
    body = "\n".join(lines + [f".tran 0.5p {stop:.4e} 0 2p uic", ".control", "run", "linearize v(ck0) v(q) v(diff)",
                              "set wr_singlescale", f"wrdata {table} v(ck0) v(q) v(diff)", ".endc"])
    runs.run(name, body)
    data = runs.table(name, f"{name}.txt", 4)
    time, ck0, q, diff = data.T
    edges = wave.rising_edges(time, ck0, runs.vdd / 2, start - 0.2e-9, stop - 110e-12)
    inputs = np.interp(edges + 6e-12, time, diff)
    decided = np.interp(edges + 100e-12, time, q) > runs.vdd / 2
    rising = edges < rise_end
    trips = []
    for part, before, after in ((rising, False, True), (~rising, True, False)):
        values, bits = inputs[part], decided[part]
        change = [k for k in range(1, len(bits)) if bits[k - 1] == before and bits[k] == after]
        if not change:
            raise BlockError(f"{name}: the level slicer never changed over the {'rising' if after else 'falling'} ramp")
        k = change[0]
        trips.append((values[k - 1] + values[k]) / 2)
    return float(np.mean(trips))


# slope detector: steering curve, charge a crossing and up share

SLOPE_SETTLE = 3
SLOPE_COUNT = 2
SLOPE_RISES = {"16g": (25, 40, 55), "8g": (20, 55)}
SLOPE_SWING = 0.3
SLOPE_UNIT = {"16g": 62.5e-12, "8g": 125e-12}
SLOPE_WORD = 2e-9
SLOPE_START = 1e-9
SLOPE_STEPS = ("8p", "4p", "2p")
SLOPE_DIFFERENCE = "v(xdet.sum_b)-v(xdet.sum_a)"
# DC sweep of the differential input, well past both thresholds
STEERING_SWEEP = (-0.3, 0.3, 0.0025)
# ISI runs: segments of PRBS7 through one pole, (swing, time constant, words), one after another in one run
# (the third segment's pole gives 10 ps edges, 10 to 90 %, where the charge a crossing levels off)
SLOPE_ISI = {"16g": ((0.2, 20e-12, 2), (0.4, 45e-12, 2), (0.3, 4.55e-12, 2)),
             "8g": ((0.2, 40e-12, 2), (0.4, 90e-12, 2), (0.3, 4.55e-12, 2))}
SLOPE_ISI_STEP = 2e-12


def slope_deck(code, cm, times, values, control, start=None, level=None):
    """slope_det and ref_ladder on the bias cell, the input a differential PWL through 420 Ohm at the CTLE's common mode.

    With level, the input is a DC source of that value instead (for DC sweeps), and the sref bits come from
    sources vsrefN that alter can change between analyses.
    """
    bits = [(code >> position) & 1 for position in (3, 2, 1, 0)]
    lines = [".options rshunt=1e9",
             "vdd vdd 0 {vdd}", "vss vss 0 0",
             "iref vdd iref {0.35/(17.5k*rscale)}",
             f"xen vss vdd vss en {DRIVER}",
             "xbias iref b_s2d b_vga b_flat1 b_flat2 b_boost1 b_boost2 b_mix ibias_slope ibias_ladder en vdd vss bias",
             "xlad ibias_ladder vhp vhn vlp vln refp refn en vdd vss ref_ladder"]
    for position, bit in zip((3, 2, 1, 0), bits):
        lines += [f"vsref{position} sref{position}_in 0 {0 if bit else '{vdd}'}",
                  f"xs{position} vss vdd sref{position}_in sref{position} {DRIVER}"]
    if level is None:
        # a B source's pwl() sets no breakpoints, where a PWL source stops the step at every corner of every edge
        pairs = [f"{t:.5e},{v:.5e}" for t, v in zip(times, values)] + [f"{times[-1] + 1:.5e},{values[-1]:.5e}"]
        rows = [",".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
        drive = "bwave wave 0 v = pwl(time,\n+ " + ",\n+ ".join(rows) + ")"
    else:
        drive = f"vwave wave 0 dc {level:.6f}"
    lines += [f"vckin ckin 0 pulse({{vdd}} 0 {SLOPE_START} 20p 20p {SLOPE_WORD / 2 - 20e-12:.4e} {SLOPE_WORD})",
              f"xck vss vdd ckin ck_word {DRIVER}",
              drive,
              f"vcm cmsrc 0 {cm:.6f}",
              "ep inp_src cmsrc wave 0 0.5", "en inn_src cmsrc wave 0 -0.5",
              "rp inp_src inp {420*rscale}", "rn inn_src inn {420*rscale}",
              "xdet inp inn vhp vhn vlp vln ck_word sref3 sref2 sref1 sref0 up en ibias_slope vdd vss slope_det",
              "cw_inp inp vss {0.15f*wire_scale}", "cw_inn inn vss {0.15f*wire_scale}",
              "cw_ck ck_word vss {0.15f*wire_scale}", "cw_up up vss {0.15f*wire_scale}",
              ".ic v(xdet.up)=0 v(xdet.upb)={vdd}"]
    if start is not None:
        lines.append(f".ic v(xdet.sum_a)={start:.6f} v(xdet.sum_b)={start:.6f}")
    return "\n".join(lines + [".control", *control, ".endc"])


def slope_steering_run(runs, rate, code, cm, hold):
    """DC sweep of the detector's input with both sum nodes held at hold, with sref at 0 and at the rate's code.

    Returns (levels, current into sum_a, current into sum_b at sref 0, the same at the code), each the current
    that the holding source delivers. Holding the nodes at the voltage where the comparator balances keeps
    the gm cells and the sref columns at their working drain voltage: left free, the DC drops of the sum
    nodes reach 0.4 V and the reference share moved from 0.21 to 0.26 over the sweep (tt_25c). ck_word sits
    low at DC, so the comparator stays in reset.
    """
    name = f"slope_steering_{rate}"
    folder = runs.folder / name
    files = [folder / f"{name}_sref0.txt", folder / f"{name}_sref{code}.txt"]
    sweep = " ".join(f"{value:g}" for value in STEERING_SWEEP)
    control = ["set wr_singlescale", f"dc vwave {sweep}", f"wrdata {files[0]} i(vhold_a) i(vhold_b)"]
    for position in (3, 2, 1, 0):
        if (code >> position) & 1:
            control.append(f"alter vsref{position} dc = 0")
    control += [f"dc vwave {sweep}", f"wrdata {files[1]} i(vhold_a) i(vhold_b)"]
    for file in files:
        file.unlink(missing_ok=True)
    deck = slope_deck(0, cm, None, None, control, level=0.0).replace(
        ".control", f"vhold_a xdet.sum_a 0 dc {hold:.6f}\nvhold_b xdet.sum_b 0 dc {hold:.6f}\n.control", 1)
    try:
        runs.run(name, ".options klu\n" + deck)
    except spice.SimulationError:
        runs.run(name, deck)
    zero = runs.table(name, files[0].name, 3)
    coded = runs.table(name, files[1].name, 3)
    if zero.shape != coded.shape:
        raise BlockError(f"{name}: the two sweeps differ in length")
    return zero[:, 0], zero[:, 1], zero[:, 2], coded[:, 2]


def slope_middle(runs, rate, code, cm):
    """Mean of both integrator nodes' operating points with the input held at either level: where every point starts."""
    voltages = []
    for level in (-SLOPE_SWING / 2, SLOPE_SWING / 2):
        name = f"slope_start_{rate}_{'high' if level > 0 else 'low'}"
        text = runs.run(name, slope_deck(code, cm, [0.0, 1e-9], [level, level],
                                         ["op", "let sum_a = v(xdet.sum_a)", "let sum_b = v(xdet.sum_b)",
                                          'echo "sum_a = $&sum_a"', 'echo "sum_b = $&sum_b"']))
        found = measured(text, ["sum_a", "sum_b"], name)
        voltages += [found["sum_a"], found["sum_b"]]
    return float(np.mean(voltages))


def slope_transient(runs, name, code, cm, times, values, stop, start):
    """One transient of the detector: (time, up, integrator difference), made again with smaller steps where
    ngspice stops on too small a step."""
    table = runs.folder / name / f"{name}.txt"
    # ngspice stopped the 55 ps point at ff_m20c with too small a time step (bias cell's iref) at 8 ps; a run
    # so stopped is made again with half the largest step, down to 2 ps
    for largest in SLOPE_STEPS:
        control = [f"tran 1p {stop:.5e} 0 {largest}", "set wr_singlescale",
                   f"wrdata {table} v(up) {SLOPE_DIFFERENCE}"]
        try:
            runs.run(name, slope_deck(code, cm, times, values, control, start))
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or largest == SLOPE_STEPS[-1]:
                raise
    data = runs.table(name, f"{name}.txt", 3)
    return data[:, 0], data[:, 1], data[:, 2]


def slope_ups(runs, name, time, up, words):
    """up read three quarters into each word, which must sit at a rail."""
    samples = SLOPE_START + np.arange(words) * SLOPE_WORD + 0.75 * SLOPE_WORD
    levels = np.interp(samples, time, up)
    if np.any((levels > 0.2 * runs.vdd) & (levels < 0.8 * runs.vdd)):
        raise BlockError(f"{name}: up sat between the rails at a sample")
    return levels > runs.vdd / 2


def slope_point(runs, rate, code, cm, rise, start):
    """Up share, in-window time a crossing (s) and the run's record of PRBS7 at one edge rate, 300 mVppd."""
    unit = SLOPE_UNIT[rate]
    words = SLOPE_SETTLE + SLOPE_COUNT
    per_word = round(SLOPE_WORD / unit)
    bits = prbs.prbs(7, words * per_word)
    times, values = slope.ramp_wave(bits, unit, np.full(bits.size, rise * 1e-12 / 0.8), SLOPE_SWING, start=SLOPE_START)
    stop = SLOPE_START + words * SLOPE_WORD + 0.1e-9
    name = f"slope_{rate}_rise{rise}ps"
    time, up, difference = slope_transient(runs, name, code, cm, times, values, stop, start)
    ups = slope_ups(runs, name, time, up, words)[SLOPE_SETTLE:]
    span = (SLOPE_START + SLOPE_SETTLE * SLOPE_WORD, SLOPE_START + words * SLOPE_WORD)
    keep = (times >= span[0]) & (times <= span[1])
    inside = slope.share_inside(times[keep], values[keep], 0.075)
    crossings = slope.crossings(bits[SLOPE_SETTLE * per_word:])
    record = {"wave": (times, values), "trace": (time, difference), "ups": ups, "counted_from": span[0]}
    return float(np.mean(ups)), inside * (span[1] - span[0]) / crossings, record


def slope_isi_point(runs, rate, code, cm, start):
    """The run's record of PRBS7 through one pole at each swing of SLOPE_ISI, one segment after another."""
    unit = SLOPE_UNIT[rate]
    per_word = round(SLOPE_WORD / unit)
    segments = SLOPE_ISI[rate]
    bits = prbs.prbs(7, sum(words for *_, words in segments) * per_word)
    swings = np.concatenate([np.full(words * per_word, swing) for swing, _, words in segments])
    poles = np.concatenate([np.full(words * per_word, pole) for _, pole, words in segments])
    times, values = slope.pole_wave(bits, unit, poles, swings, SLOPE_ISI_STEP, start=SLOPE_START)
    words = bits.size // per_word
    stop = SLOPE_START + words * SLOPE_WORD + 0.1e-9
    name = f"slope_{rate}_isi"
    time, up, difference = slope_transient(runs, name, code, cm, times, values, stop, start)
    ups = slope_ups(runs, name, time, up, words)
    return {"wave": (times, values), "trace": (time, difference), "ups": ups, "counted_from": SLOPE_START}


def slope_sweep(runs, cm, pool, rates=tuple(SLOPE_RISES)):
    """At each rate's sref code: the up share table against the in-window time of the ramp points, the DC
    steering curve, and the records of every transient for the fit of the charge a crossing."""
    starts = {rate: pool.submit(slope_middle, runs, rate, slope.SREF[rate], cm) for rate in rates}
    jobs = {(rate, rise): pool.submit(slope_point, runs, rate, slope.SREF[rate], cm, rise, starts[rate].result())
            for rate in rates for rise in SLOPE_RISES[rate]}
    steering = {rate: pool.submit(slope_steering_run, runs, rate, slope.SREF[rate], cm, starts[rate].result())
                for rate in rates}
    isi = {rate: pool.submit(slope_isi_point, runs, rate, slope.SREF[rate], cm, starts[rate].result()) for rate in rates}
    found = {}
    for rate in rates:
        points = [jobs[(rate, rise)].result() for rise in SLOPE_RISES[rate]]
        table = np.array(sorted((window, share) for share, window, _ in points))
        records = [record for *_, record in points] + [isi[rate].result()]
        found[rate] = {"table": table, "steering": steering[rate].result(), "records": records}
    return found


# idle leak and wake

def frontend_only(code, light="dc 150u", shunt=True):
    """bias, tia, tia_ref, s2d and the VGA as its load, on the low-bias photodiode; enables and hold from nodes."""
    return [".options rshunt=1e9" if shunt else "", "vsup vdd 0 {vdd}", "vdrv vdrv 0 {vdd}", "iref vdd iref {0.35/(17.5k*rscale)}",
            f".param code={code} gain=31",
            f"iph light 0 {light}", "xpd light pad 0 photodiode_low",
            *code_drivers("offset_code", 7, "code"), *code_drivers("gain", 5, "gain"),
            f"xd_en 0 vdrv enb en {DRIVER}", f"xd_hold 0 vdrv holdb hold {DRIVER}",
            "xbias iref ibias_s2d ibias_vga b1 b2 b3 b4 b5 b6 b7 en vdd 0 bias",
            "nb1 b1 b1 0 0 nmos_lvt l=21n nfin=5", "nb2 b2 b2 0 0 nmos_lvt l=21n nfin=5",
            "nb3 b3 b3 0 0 nmos_lvt l=21n nfin=5", "nb4 b4 b4 0 0 nmos_lvt l=21n nfin=5",
            "nb5 b5 b5 0 0 nmos_lvt l=21n nfin=5", "nb6 b6 b6 0 0 nmos_lvt l=21n nfin=5",
            "nb7 b7 b7 0 0 nmos_lvt l=21n nfin=5",
            "xtia pad tia_out en vdd 0 tia",
            "xref ref_out hold en vdd 0 tia_ref",
            "xs2d tia_out ref_out s2d_outp s2d_outn pad "
            + " ".join(f"offset_code{n}" for n in reversed(range(7))) + " hold en ibias_s2d vdd 0 s2d",
            "xvga s2d_outp s2d_outn vga_outp vga_outn " + " ".join(f"gain{n}" for n in reversed(range(5)))
            + " en ibias_vga vdd 0 vga",
            "cvp vga_outp 0 20f", "cvn vga_outn 0 20f"]


def idle_leak_run(runs, code, trim_v, filter_v):
    """Currents that leak off the held trim and filter capacitors in idle, light on, at the idle corner.

    Both nodes are held at their working voltages by sources, so each source's current is what the
    capacitor would lose.
    """
    name = "idle_leak"
    header = spice.header(IDLE_CORNER)
    # no shunt resistors here: at 1 GOhm they would read as leakage
    body = "\n".join(frontend_only(code, shunt=False) + ["venb enb 0 {vdd}", "vholdb holdb 0 0",
                                            f"vtrim xs2d.trim 0 dc {trim_v:.6f}", f"vfilter ref_out 0 dc {filter_v:.6f}",
                                            ".control", "op", "let trim_leak = i(vtrim)", "let filter_leak = i(vfilter)",
                                            'echo "trim_leak = $&trim_leak"', 'echo "filter_leak = $&filter_leak"',
                                            ".endc"])
    found = measured(runs.run(name, body, header=header), ["trim_leak", "filter_leak"], name)
    cscale = float(spice.corner(IDLE_CORNER)["params"]["cscale"])
    # a positive source current is charge that the circuit pushes into the node, which would raise it
    return {"trim": found["trim_leak"] / (7e-12 * cscale), "filter": found["filter_leak"] / (0.5e-12 * cscale)}


WAKE_START = 1e-9
WAKE_STOP = 160e-9


def wake_run(runs, code, trim_start, filter_start):
    """s2d offset after the enables rise from idle, hold high throughout, both held capacitors at their leaked voltages."""
    name = "wake"
    table = runs.folder / name / f"{name}.txt"
    body = "\n".join(frontend_only(code) + [
        f"venb enb 0 pwl(0 {{vdd}} {WAKE_START:.3e} {{vdd}} {WAKE_START + 50e-12:.3e} 0)", "vholdb holdb 0 0",
        f".ic v(xs2d.trim)={trim_start:.6f} v(ref_out)={filter_start:.6f}",
        # the trapezoidal rule stopped on a too small step just after the enables rose at tt_25c
        ".options method=gear",
        ".control", f"tran 10p {WAKE_STOP:.3e} 0 200p", f"let offset = v(s2d_outp)-v(s2d_outn)",
        "linearize offset", "set wr_singlescale", f"wrdata {table} offset", ".endc"])
    runs.run(name, body)
    data = runs.table(name, f"{name}.txt", 2)
    return data[:, 0] - WAKE_START, data[:, 1]
