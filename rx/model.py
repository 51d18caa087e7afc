"""Statistical eye and lane model of the receive slice, from block runs made at one corner."""

import argparse
import fcntl
import hashlib
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import scipy.fft
from scipy.special import log_ndtr, logsumexp, ndtri

from rx import blocks, channel, eye, prbs, slope, spice

UNIT = {"16g": 62.5e-12, "8g": 125e-12}
WORD_BITS = 32
SAMPLES = 32  # a unit interval
SPAN = 64e-9  # FFT period, 80 of the slowest photodiode time constants
PRE = 4  # pre-cursors kept
POST = 400  # post-cursors kept, 25 ns at 16 Gb/s
AVERAGE = 150e-6
SWING = 100e-6
OPTICAL_RISE = 15e-12
SHOT = 2 * 1.602e-19 * AVERAGE  # A^2/Hz at the junction
JITTER_UI = 0.01  # random jitter, rms
TRIM_RANGE = 5e-6
LEVEL_TARGET = 0.15
ISI_BIN = 0.05e-3
EYE_PROBABILITY = 1e-12
GAIN_CODES = (0, 5, 10, 16, 21, 26, 31)
WEIGHT_CODES = (0, 10, 21, 32, 42, 53, 63)
TRIM_CODES = 15
# slope detector: integrator, comparator pair (2 x 32 fins) and the codes of the detector's large-signal gain
INTEGRATOR_OHM = 10e3
INTEGRATOR_FARAD = 0.6e-12
INTEGRATOR_SPREAD = tuple(np.arange(0.6, 1.61, 0.05))
# knee slopes of the charge a crossing, V/s (1 to 64 mV/ps)
CHARGE_KNEES = tuple(1e9 * 2.0 ** np.arange(0, 6.1, 0.5))
COMPARATOR_SIGMA = slope.SIGMA_ONE_FIN / math.sqrt(32) * math.sqrt(2)
DETECTOR_CODES = (31, 32)
PRBS31_BITS = 16384
PARAMS = "params.npz"
SHARED = spice.BUILD / "characterised"
# every file that a block run's deck or its reading comes from, besides the corner's header and cells
SOURCES = ("rx/*.py", "spice/*.spice", "channel/*", "benches/ctle_load.spice", "benches/ctle_chain.spice")


class ModelError(RuntimeError):
    pass


# parameters

def shared_key(corner, signoff, rates):
    """Hash of everything that the block runs at a corner depend on: header, cells, sources and rates."""
    if signoff:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        header = spice.header(corner)
        cells = spice.cell_netlist(blocks.LEAVES) + spice.kit_cells([blocks.DRIVER])
    digest = hashlib.sha256()
    for text in (corner, header, cells, " ".join(sorted(rates))):
        # signoff names the bench on the netlist's comment lines, which no run reads
        lines = [line for line in text.splitlines() if not line.startswith("*")]
        digest.update("\n".join(lines).encode() + b"\0")
    for pattern in SOURCES:
        for path in sorted(spice.ROOT.glob(pattern)):
            digest.update(path.relative_to(spice.ROOT).as_posix().encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:20]


def characterised(corner, folder, signoff, mismatch=True, rates=("16g", "8g")):
    """The corner's parameter file in folder, from block runs shared by every bench at the same corner.

    The lane and the model bench at a corner run the same blocks on the same cells, so the first of them to
    arrive runs them, with mismatch, under build/characterised, and the other waits on the lock and copies
    the result. A run without mismatch takes the same file with the seeded offsets set to zero, as
    characterise does. The key hashes the header, cells and sources, so a changed cell or a patched copy
    never reads another tree's runs.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shared = SHARED / f"{corner}_{shared_key(corner, signoff, rates)}"
    shared.mkdir(parents=True, exist_ok=True)
    made = shared / PARAMS
    with open(shared / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if made.exists():
            print(f"block runs at {corner} taken from {shared}", file=sys.stderr)
            params = load(made)
            params["cpu_seconds"] = 0.0
        else:
            params = load(characterise(corner, shared, signoff, mismatch=True, rates=rates))
    if not mismatch:
        params |= {"equaliser_offsets": np.zeros(2), "slicer_trips": np.zeros(2), "residual_offsets": np.zeros(2)}
    params["shared_folder"] = str(shared)
    path = folder / PARAMS
    save(params, path)
    return path


def characterise(corner, folder, signoff, mismatch=True, rates=("16g", "8g")):
    """Run every block at the corner, each run in its own folder under folder, and write the parameter file there.

    Without mismatch the seeded runs of the slicers and the equaliser are left out (the slicer run keeps its
    matched copy at a trim code, which gives the trim step), for a model whose slicers trip at zero, as the
    transistor lane's do; rates limits the slope detector's sweep to the rates that the model will run.
    """
    runs = blocks.Runs(corner, folder, signoff)
    before = os.times()
    rngs = [np.random.default_rng(blocks.SEED_BASE + seed) for seed in range(blocks.SEEDS)] if mismatch else []
    slicer_rngs = [np.random.default_rng(blocks.SEED_BASE + 100 + seed) for seed in range(4)] if mismatch else []

    with ThreadPoolExecutor(max_workers=blocks.WORKERS) as pool:
        # the offset runs first, since every run after them takes the balance code and the common mode
        held = [pool.submit(blocks.held_offset_run, runs, *job) for job in blocks.offset_jobs()]
        equaliser = pool.submit(blocks.equaliser_offset_run, runs, rngs) if mismatch else None
        slicers = pool.submit(blocks.slicer_offset_run, runs, slicer_rngs)
        level = pool.submit(blocks.level_threshold_run, runs)

        offsets, trimmed, cm, trim_reference = blocks.offset_results([job.result() for job in held])
        (low_code, high_code) = sorted(offsets)
        volts_per_code = (offsets[high_code] - offsets[low_code]) / (high_code - low_code)
        balance = low_code - offsets[low_code] / volts_per_code
        code = int(round(min(max(balance, 0), 127)))

        loop = pool.submit(blocks.trim_loop_run, runs, code)
        pairs = list(zip(GAIN_CODES, WEIGHT_CODES))
        transfers = [pool.submit(blocks.transfer_run, runs, index, code, gain, weight, index == len(pairs) - 1)
                     for index, (gain, weight) in enumerate(pairs)]
        # from this thread, not from a worker, which would hold a worker while it waits for its points
        # the detector's waveform is scaled by one large-signal gain for every code, measured here
        detector_gain = pool.submit(blocks.large_signal_run, runs, code, *DETECTOR_CODES, "low", SWING)
        slope_found = blocks.slope_sweep(runs, cm, pool, tuple(rates))
        transfers = [job.result() for job in transfers]
        loop_frequency, closed, settled = loop.result()
        leak = pool.submit(blocks.idle_leak_run, runs, code, settled["trim_v"], settled["filter_v"]).result()

        # worst leaked voltages after the longest idle, the extrapolation clamped to the rails
        vdd = runs.vdd
        trim_start = float(np.clip(settled["trim_v"] + leak["trim"] * blocks.IDLE_LENGTH, 0, vdd))
        filter_start = float(np.clip(settled["filter_v"] + leak["filter"] * blocks.IDLE_LENGTH, 0, vdd))
        wake = pool.submit(blocks.wake_run, runs, code, trim_start, filter_start)
        wake_time, wake_offset = wake.result()
        equaliser_offsets = equaliser.result() if mismatch else np.zeros(2)
        slicer_trips, trim_step = slicers.result()
        if not mismatch:
            slicer_trips = np.zeros(2)
        level_threshold = level.result()
        detector_gain = detector_gain.result()

    detector = {}
    for rate, found in slope_found.items():
        detector |= detector_parameters(rate, found, runs.setup.header)
    frequency = transfers[0]["frequency"]
    front = transfers[0]["s2d"]
    dc_gain = float(front[0].real)
    step = -volts_per_code / dc_gain
    trim_per_volt = -(trimmed - offsets[low_code]) / 0.02 / dc_gain
    corner_hz = trim_corner(loop_frequency, closed, dc_gain)
    noisy = transfers[-1]

    # residual offset of each slicer after its own trim, against the equaliser's offset of the same seed
    effective = slicer_trips - equaliser_offsets[: len(slicer_trips)]
    codes = np.clip(np.round(-effective / trim_step), -TRIM_CODES, TRIM_CODES)
    residual = effective + codes * trim_step

    cpu = os.times()
    cpu_seconds = (cpu.children_user + cpu.children_system) - (before.children_user + before.children_system)
    params = {
        "corner": corner, "vdd": vdd, "cpu_seconds": cpu_seconds,
        "frequency": frequency, "front": front,
        "gain_codes": np.array(GAIN_CODES), "vga": np.array([t["vga"] / t["s2d"] for t in transfers]),
        "weight_codes": np.array(WEIGHT_CODES), "ctle": np.array([t["ctle"] / t["vga"] for t in transfers]),
        "noise_frequency": noisy["noise_frequency"], "s2d_noise": noisy["s2d_noise"],
        "pad_noise": noisy["pad_noise"],
        "balance_code": balance, "step": step, "dc_gain": dc_gain, "search_code": code,
        "trim_per_volt": trim_per_volt, "trim_corner_hz": corner_hz, "trim_tau": 1 / (2 * math.pi * corner_hz),
        "trim_v": settled["trim_v"], "trim_reference_v": settled["reference_v"], "filter_v": settled["filter_v"],
        "trim_held_reference_v": trim_reference,
        "ctle_cm": cm,
        "equaliser_offsets": equaliser_offsets, "slicer_trips": slicer_trips, "trim_step": trim_step,
        "residual_offsets": residual,
        "level_threshold": level_threshold,
        **{f"slope_{rate}": found["table"] for rate, found in slope_found.items()},
        **detector, "slope_large_signal": detector_gain,
        "idle_length": blocks.IDLE_LENGTH, "leak_trim": leak["trim"], "leak_filter": leak["filter"],
        "trim_start_v": trim_start, "filter_start_v": filter_start,
        "wake_time": wake_time, "wake_offset": wake_offset,
        "wake_settled": settled["settled"] - trim_per_volt * (trim_start - settled["trim_v"]) * dc_gain,
    }
    path = Path(folder) / PARAMS
    save(params, path)
    return path


def trim_corner(frequency, closed, dc_gain):
    """Low -3 dB corner of the s2d response with the trim loop closed, against the open-loop DC gain."""
    ratio = np.abs(closed) / abs(dc_gain)
    above = np.flatnonzero(ratio >= 1 / math.sqrt(2))
    if above.size == 0 or above[0] == 0:
        raise ModelError("the closed-loop s2d response has no low corner inside the sweep")
    k = above[0]
    x = np.log(frequency[k - 1:k + 1])
    y = ratio[k - 1:k + 1]
    return float(np.exp(np.interp(1 / math.sqrt(2), y, x)))


def save(params, path):
    # written aside and renamed, so a bench waiting on the shared runs never reads half a file
    path = Path(path)
    arrays = {key: np.asarray(value) for key, value in params.items() if key != "corner"}
    partial = path.with_name(path.name + ".part")
    with open(partial, "wb") as file:
        np.savez(file, corner=np.array(params["corner"]), **arrays)
    partial.replace(path)


def load(path):
    with np.load(path, allow_pickle=False) as data:
        params = {key: data[key] for key in data.files}
    for key, value in params.items():
        if value.ndim == 0:
            params[key] = value.item()
    return params


def noise_at(params_path, codes, folder=None, signoff=False):
    """.noise of the whole analog path at the CTLE output at (offset, gain, weight), stored in the parameter file."""
    params_path = Path(params_path)
    params = load(params_path)
    runs = blocks.Runs(params["corner"], folder or params_path.parent, signoff)
    before = os.times()
    offset_code, gain, weight = codes
    name = f"chain_noise_g{gain}_w{weight}"
    frequency, density = blocks.chain_noise_run(runs, offset_code, gain, weight, name)
    after = os.times()
    params[f"chain_noise_{gain}_{weight}"] = np.vstack([frequency, density])
    spent = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    params["noise_cpu_seconds"] = params.get("noise_cpu_seconds", 0.0) + spent
    save(params, params_path)
    return params


def add_codes(params_path, gain, weight, folder=None, signoff=False):
    """One more AC run at exactly (gain, weight), written into the parameter file, so that the trained codes'
    responses are measured rather than taken between the characterised pairs."""
    params_path = Path(params_path)
    params = load(params_path)
    runs = blocks.Runs(params["corner"], folder or params_path.parent, signoff)
    before = os.times()
    run = blocks.transfer_run(runs, 90, int(params["search_code"]), int(gain), int(weight))
    after = os.times()
    if run["frequency"].size != params["frequency"].size or not np.allclose(run["frequency"], params["frequency"]):
        raise ModelError("the added AC run has another frequency grid")
    for codes_key, table_key, code, response in (("gain_codes", "vga", int(gain), run["vga"] / run["s2d"]),
                                                 ("weight_codes", "ctle", int(weight), run["ctle"] / run["vga"])):
        codes, table = list(params[codes_key]), list(params[table_key])
        if code in codes:
            table[codes.index(code)] = response
        else:
            position = int(np.searchsorted(codes, code))
            codes.insert(position, code)
            table.insert(position, response)
        params[codes_key], params[table_key] = np.array(codes), np.array(table)
    spent = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    params["noise_cpu_seconds"] = params.get("noise_cpu_seconds", 0.0) + spent
    save(params, params_path)
    return params


def large_signal(params_path, gain, weight, bias, folder=None, signoff=False):
    """The equaliser's gain for the lane's modulation over its small-signal gain at (gain, weight), measured
    on the photodiode of that bias and written into the parameter file; pulse_response applies it."""
    params_path = Path(params_path)
    params = load(params_path)
    key = large_signal_key(bias, gain, weight)
    before = os.times()
    shared = Path(params["shared_folder"]) if "shared_folder" in params else None
    if shared is not None and shared.is_dir():
        # the lane and the model bench often train to the same codes, so the run is shared as the blocks are
        with open(shared / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            made = shared / f"{key}.npy"
            if made.exists():
                factor = float(np.load(made))
            else:
                # a folder of its own, with its own header and cells, since runs at other codes go on beside it
                runs = blocks.Runs(params["corner"], shared / key, signoff)
                factor = blocks.large_signal_run(runs, int(params["search_code"]), int(gain), int(weight), bias, SWING)
                partial = shared / f"{key}.part.npy"
                np.save(partial, factor)
                partial.replace(made)
    else:
        runs = blocks.Runs(params["corner"], folder or params_path.parent, signoff)
        factor = blocks.large_signal_run(runs, int(params["search_code"]), int(gain), int(weight), bias, SWING)
    after = os.times()
    params[key] = factor
    spent = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    params["noise_cpu_seconds"] = params.get("noise_cpu_seconds", 0.0) + spent
    save(params, params_path)
    return params


def large_signal_key(bias, gain, weight):
    return f"large_signal_{bias}_{int(gain)}_{int(weight)}"


# frequency responses

def interpolate(frequency, response, grid):
    """A measured response on another grid: log magnitude and unwrapped phase, linear in frequency; zero above the sweep."""
    magnitude = np.log(np.maximum(np.abs(response), 1e-30))
    phase = np.unwrap(np.angle(response))
    inside = np.clip(grid, frequency[0], frequency[-1])
    result = np.exp(np.interp(inside, frequency, magnitude) + 1j * np.interp(inside, frequency, phase))
    return np.where(grid <= frequency[-1], result, 0)


def between_codes(codes, responses, code, linear):
    """Response at a code from the measured codes either side of it."""
    codes = np.asarray(codes)
    if not codes[0] <= code <= codes[-1]:
        raise ModelError(f"code {code} lies outside the measured {codes[0]} to {codes[-1]}")
    upper = int(np.searchsorted(codes, code))
    if codes[upper] == code:
        return responses[upper]
    lower = upper - 1
    share = (code - codes[lower]) / (codes[upper] - codes[lower])
    if linear:
        return (1 - share) * responses[lower] + share * responses[upper]
    a, b = responses[lower], responses[upper]
    magnitude = (1 - share) * np.log(np.abs(a)) + share * np.log(np.abs(b))
    phase_a, phase_b = np.unwrap(np.angle(a)), np.unwrap(np.angle(b))
    return np.exp(magnitude + 1j * ((1 - share) * phase_a + share * phase_b))


def photodiode(bias, frequency):
    """Norton current at the pad for a unit photocurrent, from the photodiode's scikit-rf network.

    The network's port 2 is referred to a resistive termination, so the current into a short is
    S21 (1 + z0 Y22).
    """
    frequency = np.maximum(np.asarray(frequency, dtype=float), 1.0)
    key = (bias, frequency.size, frequency[0], frequency[-1])
    if key not in _NORTON:
        network = channel.network(channel.read_parameters(bias), frequency)
        z0 = network.z0[:, 1].real
        _NORTON[key] = network.s[:, 1, 0] * (1 + z0 * network.y[:, 1, 1])
    return _NORTON[key]


# the FFT grids repeat, so each bias's Norton current is built once a grid
_NORTON = {}


def junction_to_pad(bias, frequency):
    """Norton current at the pad for a unit current at the junction (shot noise): the bond wire against cj."""
    params = channel.read_parameters(bias)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (1 + s * s * params["lbond"] * params["cj"])


def equaliser(params, gain, weight, frequency):
    """VGA and CTLE at their codes, node to node, on a frequency grid."""
    vga = between_codes(params["gain_codes"], params["vga"], gain, linear=False)
    ctle = between_codes(params["weight_codes"], params["ctle"], weight, linear=True)
    return interpolate(params["frequency"], vga * ctle, frequency)


def cascade(params, gain, weight, bias, frequency):
    """Light to slicer input (V per A of photocurrent): photodiode, TIA and s2d, VGA, CTLE."""
    front = interpolate(params["frequency"], params["front"], frequency)
    return photodiode(bias, frequency) * front * equaliser(params, gain, weight, frequency)


def dc_gain(params, gain, weight):
    """Slicer volts per ampere of DC current into the TIA input."""
    return float(np.real(cascade(params, gain, weight, "low", np.array([params["frequency"][0]]))[0]))


def pulse_response(params, gain, weight, bias, rate="16g"):
    """(time step, response to one bit of 1 A of photocurrent) at the slicer input, by an IFFT of the cascade.

    The bit starts PRE + 2 unit intervals into the response.
    """
    unit = UNIT[rate]
    step = unit / SAMPLES
    count = int(2 ** math.ceil(math.log2(SPAN / step)))
    frequency = np.fft.rfftfreq(count, step)
    # the light pulse starts a few bits in, so the pre-cursors do not wrap to the end of the period
    spectrum = cascade(params, gain, weight, bias, frequency) * channel.pulse_spectrum(
        frequency, (PRE + 2) * unit, unit, OPTICAL_RISE)
    # the large-signal gain of these codes where it has been measured, else the small-signal cascade alone
    factor = float(params.get(large_signal_key(bias, gain, weight), 1.0))
    return step, factor * np.fft.irfft(spectrum, count) / step


def cursors(response, phase):
    """Cursors -PRE .. POST at sample index phase of the main cursor, one unit interval apart."""
    index = phase + SAMPLES * np.arange(-PRE, POST + 1)
    index = index[(index >= 0) & (index < response.size)]
    return response[index]


def best_phase(response):
    """Sample index of the main cursor where the noise-free eye is highest."""
    peak = int(np.argmax(response))
    phases = np.arange(max(peak - SAMPLES // 2, PRE * SAMPLES), peak + SAMPLES // 2)
    heights = [opening(cursors(response, phase)) for phase in phases]
    return int(phases[int(np.argmax(heights))])


def opening(taps):
    """Worst-case eye height, as a share of the swing, of cursors whose main cursor sits at index PRE."""
    return taps[PRE] - (np.sum(np.abs(taps)) - abs(taps[PRE]))


def eye_height(params, codes, bias, rate="16g", swing=SWING, probability=EYE_PROBABILITY):
    """Noise-free statistical eye height at the slicer input in mVppd, at the best phase.

    Each eye edge is where the ISI distribution of random data reaches probability. The worst case of every
    pattern (eye_height_worst) is far lower with the photodiode's long tail, because it needs hundreds of
    bits to line up.
    """
    _, gain, weight = codes
    _, response = pulse_response(params, gain, weight, bias, rate)
    return 1e3 * statistical_height(cursors(response, best_phase(response)), swing, probability)


def eye_height_worst(params, codes, bias, rate="16g", swing=SWING):
    """Noise-free eye height in mVppd of the worst bit pattern, at the best phase."""
    _, gain, weight = codes
    _, response = pulse_response(params, gain, weight, bias, rate)
    return 1e3 * swing * opening(cursors(response, best_phase(response)))


def statistical_height(taps, swing, probability=EYE_PROBABILITY):
    """Eye height (V) between the inner edges of the 1s and 0s, each at the given ISI probability."""
    levels, pmf = isi_distribution(taps, swing)
    lowest = levels[np.searchsorted(np.cumsum(pmf), probability)]
    return swing * taps[PRE] + 2 * lowest


def isi_distribution(taps, swing, bin_width=ISI_BIN):
    """(levels, probabilities) of the ISI at the slicer: every cursor but the main one, each +-swing/2 with equal odds."""
    others = np.delete(taps, PRE) * swing / 2
    shifts = np.rint(np.abs(others) / bin_width).astype(int)
    shifts = shifts[shifts > 0]
    reach = int(shifts.sum())
    pmf = np.zeros(2 * reach + 1)
    pmf[reach] = 1.0
    for shift in shifts:
        moved = np.zeros_like(pmf)
        moved[shift:] += pmf[:-shift] / 2
        moved[:-shift] += pmf[shift:] / 2
        pmf = moved
    levels = (np.arange(pmf.size) - reach) * bin_width
    keep = pmf > 1e-300
    return levels[keep], pmf[keep]


def noise_density(params, gain, weight, bias):
    """(frequency, output noise in V^2/Hz at the slicer input, source) at these codes, shot noise included.

    The run of the whole path at these codes is taken when the parameter file has one (source "chain").
    Otherwise, where it holds runs at other codes, the VGA and CTLE's own noise is referred to the s2d output
    in each of them, taken linearly in the gain code between them, and carried through the equaliser at these
    codes ("interpolated"). With no run at all the s2d output noise alone is carried through ("s2d").
    """
    key = f"chain_noise_{gain}_{weight}"
    if key in params:
        frequency, density = params[key]
        circuit = density ** 2
        source = "chain"
    else:
        runs = chain_runs(params)
        if runs:
            frequency = runs[0][2]
            own = equaliser_own_noise(params, runs, gain, weight, frequency)
            source = "interpolated"
        else:
            frequency = params["noise_frequency"]
            own = 0.0
            source = "s2d"
        s2d = np.interp(frequency, params["noise_frequency"], params["s2d_noise"]) ** 2
        circuit = (s2d + own) * np.abs(equaliser(params, gain, weight, frequency)) ** 2
    transfer = interpolate(params["frequency"], params["front"], frequency) * equaliser(params, gain, weight, frequency)
    shot = SHOT * np.abs(junction_to_pad(bias, frequency) * transfer) ** 2
    return frequency, circuit + shot, source


def chain_runs(params):
    """(gain, weight, frequency, density) of every whole-path noise run in the parameter file, by gain code."""
    found = []
    for key in params:
        if key.startswith("chain_noise_") and key.count("_") == 3:
            gain, weight = (int(part) for part in key.split("_")[2:])
            frequency, density = params[key]
            found.append((gain, weight, frequency, density))
    return sorted(found, key=lambda run: (run[0], run[1]))


def equaliser_own_noise(params, runs, gain, weight, frequency):
    """The VGA and CTLE's own noise referred to the s2d output (V^2/Hz), linear in the gain code between the
    runs either side of gain, the nearest run's beyond them; of runs at one gain, the nearest weight."""
    referred = {}
    for run_gain, run_weight, run_frequency, density in runs:
        carried = np.abs(equaliser(params, run_gain, run_weight, run_frequency)) ** 2
        s2d = np.interp(run_frequency, params["noise_frequency"], params["s2d_noise"]) ** 2
        own = np.interp(frequency, run_frequency, np.maximum(density ** 2 / carried - s2d, 0.0))
        # the run nearest in weight stands for its gain code
        if run_gain not in referred or abs(run_weight - weight) < referred[run_gain][0]:
            referred[run_gain] = (abs(run_weight - weight), own)
    gains = sorted(referred)
    if gain <= gains[0]:
        return referred[gains[0]][1]
    if gain >= gains[-1]:
        return referred[gains[-1]][1]
    upper = next(code for code in gains if code >= gain)
    lower = max(code for code in gains if code < gain)
    share = (gain - lower) / (upper - lower)
    return (1 - share) * referred[lower][1] + share * referred[upper][1]


def noise_rms(params, gain, weight, bias):
    frequency, density, source = noise_density(params, gain, weight, bias)
    return math.sqrt(np.trapezoid(density, frequency)), source


def wander_rms(params, gain, weight, bias, rate="16g", swing=SWING):
    """Baseline wander (V rms) at the slicer input from the trim loop's high-pass on random data.

    The data's spectrum near DC is A^2 T_b with A the slicer's long-run level of a 1, so a first-order
    high-pass at f_c removes sigma = A sqrt(pi f_c T_b).
    """
    step, response = pulse_response(params, gain, weight, bias, rate)
    unit = UNIT[rate]
    level = swing / 2 * abs(float(np.sum(response)) * step / unit)
    return level * math.sqrt(math.pi * params["trim_corner_hz"] * unit)


def slicer_offsets(params, codes, trims):
    """Trip points (V) of the lane's two data slicers at their trained trim codes, against the signal at the
    slicer input, less the DC offset that the trim loop cannot take out at the offset code.

    The slicers are those of the lane model: seeds 0 and 1, each against the equaliser's offset of its seed.
    """
    offset_code, gain, weight = codes
    error = params["step"] * (params["balance_code"] - offset_code)
    beyond = (error - float(np.clip(error, -TRIM_RANGE, TRIM_RANGE))) * dc_gain(params, gain, weight)
    trips = np.asarray(params["slicer_trips"], dtype=float)[:2] - np.asarray(params["equaliser_offsets"])[:2]
    steps = np.array([trim_value(int(code)) for code in trims])
    return trips + params["trim_step"] * steps - beyond


def log10_ber(params, codes, bias, rate="16g", swing=SWING, jitter_ui=JITTER_UI, trims=None):
    """Estimate of log10 of the bit error rate at the slicer, with what it assumed.

    The ISI distribution from the pulse response, Gaussian noise from the .noise runs with the baseline wander
    added in power, and Gaussian random jitter averaged over phase. With trims (the even and odd slicers'
    trained trim codes) each slicer takes its own trip point from slicer_offsets and the rate is the mean of
    the two. Without them the offset is the largest residual over the seeds after an ideal trim, plus any DC
    offset that the trim cannot reach at this offset code, with the worse sign.
    """
    offset_code, gain, weight = codes
    step, response = pulse_response(params, gain, weight, bias, rate)
    phase = best_phase(response)
    noise, source = noise_rms(params, gain, weight, bias)
    wander = wander_rms(params, gain, weight, bias, rate, swing)
    sigma = math.hypot(noise, wander)
    if trims is None:
        untrimmed = abs(params["step"] * (params["balance_code"] - offset_code))
        dc_offset = max(untrimmed - TRIM_RANGE, 0) * abs(dc_gain(params, gain, weight))
        offset = float(np.max(np.abs(params["residual_offsets"]))) + dc_offset
        thetas, combine = [offset, -offset], "worse"
    else:
        thetas, combine = list(slicer_offsets(params, codes, trims)), "mean"
    time = np.arange(response.size)
    jitter = jitter_ui * SAMPLES
    shifts = np.linspace(-3, 3, 13)
    weights = np.exp(-shifts ** 2 / 2)
    weights /= weights.sum()
    terms = [[] for _ in thetas]
    for shift, share in zip(shifts, weights):
        taps = cursors(np.interp(time + shift * jitter, time, response), phase)
        levels, pmf = isi_distribution(taps, swing)
        main = swing / 2 * taps[PRE]
        for index, theta in enumerate(thetas):
            ones = log_ndtr(-(main + levels - theta) / sigma)
            zeros = log_ndtr(-(main - levels + theta) / sigma)
            terms[index].append(math.log(share) + logsumexp(np.concatenate([ones, zeros]),
                                                            b=np.concatenate([pmf, pmf]) / 2))
    each = [logsumexp(values) for values in terms]
    # an unknown sign keeps the worse one, and the two trained slicers take alternate bits
    total = max(each) if combine == "worse" else logsumexp(each) - math.log(len(each))
    return {"log10_ber": total / math.log(10), "noise_rms_mv": noise * 1e3, "noise_source": source,
            "wander_rms_mv": wander * 1e3, "jitter_ui": jitter_ui,
            "offset_mv": float(np.max(np.abs(thetas))) * 1e3, "offsets_mv": [theta * 1e3 for theta in thetas],
            "eye_height_mv": 1e3 * statistical_height(cursors(response, phase), swing)}


def fft_convolve(first, second):
    """Full linear convolution by real FFTs, exactly as scipy.signal.fftconvolve forms it.

    scipy.signal itself is not imported, because its import alone took a second of every cocotb case.
    """
    size = first.size + second.size - 1
    length = scipy.fft.next_fast_len(size, True)
    return scipy.fft.irfft(scipy.fft.rfft(first, length) * scipy.fft.rfft(second, length), length)[:size]


def waveform(params, gain, weight, bits, bias, rate="16g", swing=SWING, lead=16, wander=False):
    """(time, slicer input) of a bit pattern through the linear model, after lead unit intervals at the average.

    With wander the trim loop's first-order high-pass (time constant trim_tau) is applied as well, its state
    settled on the average light before the first bit.
    """
    step, response = pulse_response(params, gain, weight, bias, rate)
    symbols = np.zeros((lead + len(bits)) * SAMPLES)
    symbols[lead * SAMPLES::SAMPLES] = (np.asarray(bits, dtype=float) - 0.5) * swing
    volts = fft_convolve(symbols, response)[: symbols.size]
    if wander:
        volts = volts - low_pass(volts, step, params["trim_tau"])
    return np.arange(symbols.size) * step, volts, response


def low_pass(values, step, tau):
    """First-order low-pass by the exact discrete pole, started at zero."""
    from scipy.signal import lfilter  # here, because its import costs every cocotb case a second

    pole = math.exp(-step / tau)
    return lfilter([1 - pole], [1, -pole], values)


def pattern_eye(params, codes, bits, bias, rate="16g", swing=SWING, preamble=16, wander=False, margin=0.0):
    """(height in mVppd, width in UI) of a bit pattern's eye through the linear model, measured as the lane
    measures its own; margin (V) is taken off every 1 and added to every 0 before the eye is measured."""
    _, gain, weight = codes
    bits = np.asarray(bits, dtype=int)
    time, volts, response = waveform(params, gain, weight, bits, bias, rate, swing, wander=wander)
    unit = UNIT[rate]
    # bit k's eye centre sits at the peak of the pulse response, so the fold starts half a bit before it
    delay = (int(np.argmax(response)) / SAMPLES - 0.5) * unit
    start = (16 + preamble) * unit + delay
    counted = bits[preamble:]
    while start + len(counted) * unit > time[-1]:
        counted = counted[:-1]
    height, width, _ = eye.measure(time, volts, start, unit, counted, margin=margin)
    return height * 1e3, width


def prbs31_eye(params, codes, bias, rate="16g", swing=SWING, bits=PRBS31_BITS, noise=None, jitter_ui=JITTER_UI):
    """PRBS31 eye over bits counted bits with the trim loop's wander, and with the noise and jitter folded in.

    The noise (V rms, the whole path's at the codes unless given) is taken off each side of the eye, and the
    jitter off each side of its width, at the level that one of the counted bits would reach, Q^-1(1 / bits)
    times the rms.
    """
    _, gain, weight = codes
    if noise is None:
        noise, _ = noise_rms(params, gain, weight, bias)
    pattern = prbs.prbs(31, 16 + bits)
    fold = float(-ndtri(1 / bits))
    height, width = pattern_eye(params, codes, pattern, bias, rate, swing, wander=True, margin=fold * noise)
    clean_height, clean_width = pattern_eye(params, codes, pattern, bias, rate, swing, wander=True)
    still_height, still_width = pattern_eye(params, codes, pattern, bias, rate, swing)
    return {"eye_mv": height, "width_ui": max(width - 2 * fold * jitter_ui, 0.0) if width else 0.0,
            "noise_free_eye_mv": clean_height, "noise_free_width_ui": clean_width,
            "no_wander_eye_mv": still_height, "no_wander_width_ui": still_width,
            "noise_rms_mv": noise * 1e3, "jitter_ui": jitter_ui, "fold": fold, "bits": bits}


# training as the logic does it, for the model's own figures

def level_of(params, gain, weight, bias, rate="16g", swing=SWING):
    """Mean slicer input of a 1 after two 1s, as the gain loop sees it."""
    _, response = pulse_response(params, gain, weight, bias, rate)
    taps = cursors(response, best_phase(response))
    return swing / 2 * (taps[PRE] + taps[PRE + 1] + taps[PRE + 2])


def detector_parameters(rate, found, header):
    """The detector model's parameters at one rate from the slope runs (slope detector page, Model)."""
    levels, share, reference, full, upper, lower = slope.steering(*found["steering"])
    rscale = float(re.search(r"(?m)^\.param rscale\s*=\s*(\S+)", header)[1])
    cscale = float(re.search(r"(?m)^\.param cscale\s*=\s*(\S+)", header)[1])
    full_volts = full * INTEGRATOR_OHM * rscale
    nominal = INTEGRATOR_OHM * INTEGRATOR_FARAD * rscale * cscale
    charge, constant, rms, per_run = slope.charge_fit(
        found["records"], (levels, share), reference, (upper, lower), full_volts,
        nominal * np.array(INTEGRATOR_SPREAD), CHARGE_KNEES)
    return {f"slope_steering_{rate}": np.vstack([levels, share]), f"slope_reference_{rate}": reference,
            f"slope_edges_{rate}": np.array([upper, lower]), f"slope_full_volts_{rate}": full_volts,
            f"slope_sigma_{rate}": COMPARATOR_SIGMA / full_volts,
            f"slope_charge_{rate}": np.array(charge), f"slope_integrator_{rate}": constant,
            f"slope_fit_rms_{rate}": rms, f"slope_fit_runs_{rate}": np.array(per_run)}


def detector(params, rate):
    keys = [f"slope_{name}_{rate}" for name in ("steering", "reference", "edges", "sigma", "charge")]
    missing = [key for key in keys + ["slope_large_signal"] if key not in params]
    if missing:
        raise ModelError(f"the parameter file holds no slope detector model at {rate} ({', '.join(missing)})")
    return [params[key] for key in keys]


def in_window(params, rate, wave, crossings, offset=0.0, scale=1.0):
    """In-window time a crossing (s) that the detector counts on one period of a wave sampled SAMPLES a unit
    interval: the steering curve's mean over the wave, plus the charge of every crossing of a window edge."""
    curve, _, edges, _, charge = detector(params, rate)
    step = UNIT[rate] / SAMPLES
    values = scale * np.asarray(wave, dtype=float) + offset
    inside = float(np.sum(np.interp(values, curve[0], curve[1]))) * step
    _, slopes = slope.edge_crossings(values, edges, step, periodic=True)
    inside += 0.5 * float(np.sum(slope.crossing_charge(slopes, charge)))
    return inside / max(crossings, 1)


def up_share(params, rate, window_time, crossing_rate, sref=None):
    """Probability of up for an in-window time a crossing (s) at crossing_rate crossings a second: the count
    against the reference share of sref, with the comparator's offset sigma."""
    _, reference, _, sigma, _ = detector(params, rate)
    if sref is not None:
        reference = reference * sref / slope.SREF[rate]
    return float(0.5 * math.erfc(-(window_time * crossing_rate - reference) / (sigma * math.sqrt(2))))


def detector_scale(params, gain, weight, bias):
    """Large-signal gain for the detector's waveform, unless pulse_response already applies one at these codes."""
    if large_signal_key(bias, gain, weight) in params:
        return 1.0
    if "slope_large_signal" not in params:
        raise ModelError("the parameter file holds no large-signal gain for the slope detector")
    return float(params["slope_large_signal"])


def equalised_wave(params, gain, weight, bias, rate="16g", swing=SWING, count=508):
    """(one PRBS7 period sampled at the slicer input in time order, its crossings) through the linear model,
    after a period of settling."""
    bits = prbs.prbs(7, count)
    _, volts, _ = waveform(params, gain, weight, bits, bias, rate, swing, lead=0)
    kept = volts[254 * SAMPLES:381 * SAMPLES]
    return kept, slope.crossings(np.concatenate([bits[254:381], bits[254:255]]))


def detector_reading(params, gain, weight, bias, rate="16g", swing=SWING, offset=0.0, sref=None):
    """(in-window time a crossing in s, up share) of the detector at the codes through the linear model."""
    wave, crossings = equalised_wave(params, gain, weight, bias, rate, swing)
    window_time = in_window(params, rate, wave, crossings, offset, detector_scale(params, gain, weight, bias))
    rate_of_crossings = crossings / (wave.size * UNIT[rate] / SAMPLES)
    return window_time, up_share(params, rate, window_time, rate_of_crossings, sref)


# the knee pass of the slope loop: weight steps of 4 from 0, and a step pays while it shortens the reading
# by at least 1/8 of it
KNEE_STEP = 4
KNEE_FRACTION = 0.125
SREF_BITS = 4
# weight of the first gain pass
GAIN_WEIGHT = 8


def sref_reading(shares):
    """The code that a search on sref returns from the up shares at codes 1 to the top: how many codes still
    give up on most words."""
    return sum(1 for share in shares if share >= 0.5)


def knee(reading, top, step=KNEE_STEP, fraction=KNEE_FRACTION):
    """The weight at which the knee pass stops, reading(weight) being the sref reading there. A reading at the
    top code is no measurement, so the weight always steps past it."""
    weight = 0
    now = reading(weight)
    while weight + step <= 63:
        later = reading(weight + step)
        if now < top and now - later < fraction * now:
            break
        weight, now = weight + step, later
    return weight


def knee_reading(params, gain, weight, bias, rate="16g", swing=SWING, sref_bits=SREF_BITS):
    """The sref reading of the detector at the codes through the linear model."""
    wave, crossings = equalised_wave(params, gain, weight, bias, rate, swing)
    window_time = in_window(params, rate, wave, crossings, 0.0, detector_scale(params, gain, weight, bias))
    rate_of_crossings = crossings / (wave.size * UNIT[rate] / SAMPLES)
    return sref_reading(up_share(params, rate, window_time, rate_of_crossings, code)
                        for code in range(1, 2 ** sref_bits))


def trained_codes(params, bias, rate="16g", swing=SWING, rounds=3, sref_bits=SREF_BITS):
    """(gain, weight) that the gain and knee passes settle on through the linear model, in the logic's order:
    a gain pass to the level nearest +150 mV at the weight held, then a knee pass with that gain held, until
    a round moves the gain by no more than one code and the weight not at all."""
    gain, weight = 16, GAIN_WEIGHT
    top = 2 ** sref_bits - 1
    for _ in range(rounds):
        settled = min(range(32), key=lambda code: abs(level_of(params, code, weight, bias, rate, swing) - LEVEL_TARGET))
        found = knee(lambda code: knee_reading(params, settled, code, bias, rate, swing, sref_bits), top)
        moved = abs(settled - gain) > 1 or found != weight
        gain, weight = settled, found
        if not moved:
            break
    return gain, weight


# lane model for the logic's benches

class PatternSource:
    """PRBS7 or PRBS31 from an all-ones register, one word at a time."""

    def __init__(self, pattern):
        orders = {"prbs7": 7, "prbs31": 31}
        if pattern not in orders:
            raise ModelError(f"pattern must be prbs7 or prbs31, not {pattern!r}")
        self.order = orders[pattern]
        self.first, self.second = prbs.TAPS[self.order]
        self.state = (1 << self.order) - 1

    def take(self, count):
        bits = np.empty(count, dtype=np.uint8)
        state, mask = self.state, (1 << self.order) - 1
        for index in range(count):
            new = ((state >> (self.first - 1)) ^ (state >> (self.second - 1))) & 1
            state = ((state << 1) | new) & mask
            bits[index] = new
        self.state = state
        return bits


def trim_value(code):
    """Signed trim steps of a slicer's 5-bit code: bit 4 the sign (1 moves the trip point positive)."""
    magnitude = code & 15
    return magnitude if code & 16 else -magnitude


class LaneModel:
    """The slice at the word level: sent pattern, analog path, trim loop, wake, slicers, level slicer and slope detector."""

    def __init__(self, params, bias="low", swing_uapp=100.0, rate="16g", pattern="prbs7", seed=1, mismatch=True):
        if rate not in UNIT:
            raise ModelError(f"rate must be 16g or 8g, not {rate!r}")
        if bias not in channel.BIASES:
            raise ModelError(f"bias must be low or high, not {bias!r}")
        self.params = params
        self.bias = bias
        self.swing = swing_uapp * 1e-6
        self.rate = rate
        self.unit = UNIT[rate]
        self.word_time = WORD_BITS * self.unit
        self.source = PatternSource(pattern)
        self.rng = np.random.default_rng(seed)
        self.time_ns = 0.0
        self.trim = 0.0
        self.on_since = None
        self.was_on = False
        self.woke_once = False
        self.sent = []
        self.lookahead = self.source.take(PRE)
        self.history = np.zeros(POST, dtype=float)
        self.paths = {}

        wake_time, wake_offset = params["wake_time"], params["wake_offset"]
        # the wake term is the s2d offset less its settled value; past the run it decays at the rate of its last part
        self.wake_time = wake_time
        self.wake_term = wake_offset - params["wake_settled"] if "wake_settled" in params else wake_offset
        tail = (wake_time > wake_time[-1] * 0.75) & (np.abs(self.wake_term) > 1e-6)
        self.wake_tau = 0.0
        if tail.sum() > 4 and np.all(np.sign(self.wake_term[tail]) == np.sign(self.wake_term[tail][0])):
            slope_fit = np.polyfit(wake_time[tail], np.log(np.abs(self.wake_term[tail])), 1)[0]
            self.wake_tau = -1 / slope_fit if slope_fit < 0 else 0.0
        self.leaked_trim = params["trim_per_volt"] * (params["trim_start_v"] - params["trim_v"])
        # without mismatch the slicers trip at zero, as the lane's transistor deck has them
        self.thresholds = np.zeros(2)
        if mismatch:
            self.thresholds = np.asarray(params["slicer_trips"], dtype=float)[:2] - params["equaliser_offsets"][:2]
        self.offset_code = None

    @classmethod
    def load(cls, params_path, bias="low", swing_uapp=100.0, rate="16g", pattern="prbs7", seed=1, mismatch=True):
        return cls(load(params_path), bias, swing_uapp, rate, pattern, seed, mismatch)

    def offset_residual_ua(self):
        """Average photocurrent less the sink DAC's current at the present offset_code, which the trim loop must carry (uA)."""
        if self.offset_code is None:
            raise ModelError("no word has been made yet")
        return self.params["step"] * (self.params["balance_code"] - self.offset_code) * 1e6

    # per-code quantities, computed once

    def path(self, gain, weight):
        key = (gain, weight)
        if key not in self.paths:
            _, response = pulse_response(self.params, gain, weight, self.bias, self.rate)
            phase = best_phase(response)
            taps = cursors(response, phase)
            taps = np.pad(taps, (0, PRE + POST + 1 - taps.size))
            sigma, _ = noise_rms(self.params, gain, weight, self.bias)
            equaliser_dc = float(np.real(equaliser(self.params, gain, weight, self.params["frequency"][:1])[0]))
            wave, crossings = equalised_wave(self.params, gain, weight, self.bias, self.rate, self.swing)
            self.paths[key] = {"taps": taps * self.swing / 2, "sigma": sigma, "dc": dc_gain(self.params, gain, weight),
                               "equaliser_dc": equaliser_dc, "wave": wave, "crossings": crossings,
                               "crossing_rate": crossings / (wave.size * self.unit / SAMPLES),
                               "scale": detector_scale(self.params, gain, weight, self.bias)}
        return self.paths[key]

    # the word

    def wake(self, since):
        if since <= self.wake_time[-1]:
            return float(np.interp(since, self.wake_time, self.wake_term))
        if self.wake_tau <= 0:
            return 0.0
        return float(self.wake_term[-1] * math.exp(-(since - self.wake_time[-1]) / self.wake_tau))

    def word(self, controls):
        params = self.params
        bits = np.concatenate([self.lookahead, self.source.take(WORD_BITS)])
        sent, self.lookahead = bits[:WORD_BITS], bits[WORD_BITS:]
        self.sent.append(sent)
        symbols = 2.0 * bits - 1.0
        now = self.time_ns * 1e-9

        on = all(int(controls[name]) for name in ("en_bias", "en_fe", "en_eq"))
        if on and not self.was_on:
            self.on_since = now
            if self.woke_once:
                self.trim = float(np.clip(self.trim + self.leaked_trim, -TRIM_RANGE, TRIM_RANGE))
            self.woke_once = True
        self.was_on = on

        gain, weight = int(controls["gain"]), int(controls["weight"])
        path = self.path(gain, weight)
        self.offset_code = int(controls["offset_code"])
        error = params["step"] * (params["balance_code"] - self.offset_code)

        if on:
            # the past bits and this word's bits with their pre-cursors, newest last
            stream = np.concatenate([self.history, symbols])
            signal = np.convolve(stream, path["taps"], mode="valid")[: WORD_BITS]
            settling = self.wake(now - self.on_since) * path["equaliser_dc"]
            level = signal + (error - self.trim) * path["dc"] + settling
            level = level + self.rng.normal(0.0, path["sigma"], WORD_BITS)
        else:
            level = np.zeros(WORD_BITS)
        self.history = np.concatenate([self.history, symbols[:WORD_BITS]])[-POST:]

        # trim loop, first order, frozen while hold is high
        if on and int(controls["en_fe"]) and not int(controls["hold"]):
            settled = float(np.clip(error, -TRIM_RANGE, TRIM_RANGE))
            self.trim = settled + (self.trim - settled) * math.exp(-self.word_time / params["trim_tau"])

        self.time_ns += self.word_time * 1e9
        if not int(controls["en_clk"]):
            return 0, 0, 0

        thresholds = self.thresholds + params["trim_step"] * np.array(
            [trim_value(int(controls["trim_even"])), trim_value(int(controls["trim_odd"]))])
        decided = level > np.tile(thresholds, WORD_BITS // 2)
        levels = level[0::2] > params["level_threshold"]
        data = int(np.dot(decided.astype(np.int64), 1 << np.arange(WORD_BITS, dtype=np.int64)))
        level_word = int(np.dot(levels.astype(np.int64), 1 << np.arange(WORD_BITS // 2, dtype=np.int64)))

        up = 0
        if on:
            shift = (error - self.trim) * path["dc"]
            window_time = in_window(params, self.rate, path["wave"], path["crossings"], shift, path["scale"])
            share = up_share(params, self.rate, window_time, path["crossing_rate"],
                             int(controls.get("sref", slope.SREF[self.rate])))
            up = int(self.rng.random() < share)
        return data, level_word, up

    def sent_bits(self, count=None):
        """The bits sent so far, the first first; data bit i of word m decides sent bit 32 m + i."""
        bits = np.concatenate(self.sent) if self.sent else np.zeros(0, dtype=np.uint8)
        return bits if count is None else bits[:count]

    @property
    def reference(self):
        return self.sent_bits()


# command line

WAKE_TOLERANCE = 2e-3


def wake_settle(params):
    """Time after the enables rise from which the s2d offset stays within 2 mV of its settled value (s)."""
    error = np.abs(params["wake_offset"] - params["wake_settled"])
    outside = np.flatnonzero(error > WAKE_TOLERANCE)
    if outside.size == 0:
        return 0.0
    if outside[-1] == error.size - 1:
        return math.inf
    return float(params["wake_time"][outside[-1] + 1])


def figures(params, codes, trained):
    """The command's figures at codes, and at the (gain, weight) of each bias in trained."""
    offset_code, gain, weight = codes
    found = {"offset_code": offset_code, "gain": gain, "weight": weight}
    lane_bits = prbs.prbs(7, 16 + 512)
    for bias in channel.BIASES:
        found[f"eye_height_{bias}_bias_mv"] = eye_height(params, codes, bias)
        found[f"eye_height_worst_{bias}_bias_mv"] = eye_height_worst(params, codes, bias)
        found[f"pattern_eye_{bias}_bias_mv"] = pattern_eye(params, codes, lane_bits, bias)[0]
    estimate = log10_ber(params, codes, "low")
    found["log10_ber"] = estimate["log10_ber"]
    found["log10_ber_high_bias"] = log10_ber(params, codes, "high")["log10_ber"]
    found["noise_rms_mv"] = estimate["noise_rms_mv"]
    found["noise_from_chain_run"] = int(estimate["noise_source"] == "chain")
    found["wander_rms_mv"] = estimate["wander_rms_mv"]
    found["jitter_rms_ui"] = estimate["jitter_ui"]
    found["residual_offset_mv"] = estimate["offset_mv"]
    long_run = prbs31_eye(params, codes, "low")
    found["prbs31_eye_mv"] = long_run["noise_free_eye_mv"]
    found["prbs31_width_ui"] = long_run["noise_free_width_ui"]
    found["prbs31_noise_folded_eye_mv"], found["prbs31_noise_folded_width_ui"] = long_run["eye_mv"], long_run["width_ui"]
    for bias in channel.BIASES:
        pair = trained[bias]
        found[f"trained_gain_{bias}_bias"], found[f"trained_weight_{bias}_bias"] = pair
        found[f"noise_rms_{bias}_bias_trained_mv"] = noise_rms(params, *pair, bias)[0] * 1e3
        found[f"eye_height_{bias}_bias_trained_mv"] = eye_height(params, (offset_code, *pair), bias)
        found[f"log10_ber_{bias}_bias_trained"] = log10_ber(params, (offset_code, *pair), bias)["log10_ber"]
    found["eye_height_8g_low_bias_mv"] = eye_height(params, codes, "low", "8g")
    found["front_dc_ohm"] = params["dc_gain"]
    found["offset_step_ua"] = params["step"] * 1e6
    found["balance_code"] = params["balance_code"]
    found["trim_tau_us"] = params["trim_tau"] * 1e6
    found["slicer_trim_step_mv"] = params["trim_step"] * 1e3
    found["equaliser_offset_sigma_mv"] = float(np.std(params["equaliser_offsets"])) * 1e3
    found["slicer_offset_sigma_mv"] = float(np.std(params["slicer_trips"])) * 1e3
    found["level_threshold_mv"] = params["level_threshold"] * 1e3
    found["idle_length_us"] = params["idle_length"] * 1e6
    found["trim_leak_mv"] = (params["trim_start_v"] - params["trim_v"]) * 1e3
    found["filter_leak_mv"] = (params["filter_start_v"] - params["filter_v"]) * 1e3
    found["wake_settle_ns"] = wake_settle(params) * 1e9
    found["cpu_seconds"] = params["cpu_seconds"]
    found["noise_cpu_seconds"] = params.get("noise_cpu_seconds", 0.0)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", help="the corner (with --signoff, $SIGNOFF_CORNER)")
    parser.add_argument("--codes", metavar="OFFSET,GAIN,WEIGHT",
                        help="codes of the figures (by default the balance code and the gain and weight that the "
                             "loops settle on through the low-bias photodiode)")
    parser.add_argument("--folder")
    parser.add_argument("--signoff", action="store_true", help="take header and cells from signoff")
    args = parser.parse_args(argv)
    if args.signoff:
        args.corner = os.environ.get("SIGNOFF_CORNER", args.corner)
        args.folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not args.corner:
        parser.error("name a corner")
    folder = Path(args.folder or spice.BUILD / "model" / args.corner)
    codes = None
    if args.codes:
        try:
            codes = tuple(int(value) for value in args.codes.split(","))
        except ValueError:
            parser.error("--codes takes three whole numbers")
        if len(codes) != 3:
            parser.error("--codes takes three numbers")
    try:
        path = characterise(args.corner, folder, args.signoff)
        params = load(path)
        trained = {bias: trained_codes(params, bias) for bias in channel.BIASES}
        if codes is None:
            codes = (int(params["search_code"]), *trained["low"])
        # the whole path's noise at the figures' codes and at the codes that the loops settle on in the model
        for pair in dict.fromkeys([codes[1:], *trained.values()]):
            if f"chain_noise_{pair[0]}_{pair[1]}" not in params:
                params = noise_at(path, (codes[0], *pair), signoff=args.signoff)
        found = figures(params, codes, trained)
    except (spice.SimulationError, blocks.BlockError, slope.SlopeError, ModelError, OSError, ValueError,
            KeyError) as error:
        print(f"model failed at {args.corner}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
