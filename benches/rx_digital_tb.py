"""cocotb harness of rx_digital closed around the lane model, one model word a clk_500m cycle."""

import importlib
import json
import os
import sys

from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CONTROLS = ["offset_code", "gain", "weight", "trim_even", "trim_odd", "sref",
            "en_bias", "en_fe", "en_eq", "en_clk", "hold"]
CODES = ["offset_code", "gain", "weight", "trim_even", "trim_odd", "sref"]
PHASES = {0: "power", 1: "offset", 2: "trim", 3: "gain", 4: "slope", 5: "check", 6: "ready", 7: "weak",
          8: "timeout", 9: "sleep", 10: "recheck", 11: "refine"}
TAPS = {"prbs7": (7, 6), "prbs31": (31, 28)}

# registers
CONTROL, STATUS, ERRORS, EYE = 0, 1, 8, 11
IDLE_BIT, PRBS31_BIT, RATE_8G_BIT, RETRAIN_BIT = 1, 1 << 1, 1 << 2, 1 << 8

# limits of the run, in words of model time and in microseconds
TRAIN_LIMIT_US = 25.0
COLD_LIMIT_US = 20.0
WAKE_LIMIT_NS = 200.0
IDLE_US = 100.0
IDLE_STEPPED = 8
CHECK_WORDS = 300
RESET_WORDS = 8
# interruptions of the first gain pass, with every level bit above the target from its start
INTERRUPT_WORD = 120
INTERRUPT_IDLE_WORDS = 40
SEARCH_GAIN, MID_WEIGHT = 31, 32
# the knee pass: compare state of the slope loop, weight step, and the stop at 1/8 of the reading
KNEE_COMPARE, KNEE_STEP, KNEE_SHIFT = 2, 4, 3


def bits_of(value, count):
    return [(value >> i) & 1 for i in range(count)]


def recurrence_errors(bits, pattern):
    """Bits that break the PRBS recurrence, counted over bits whose taps lie inside the list."""
    first, second = TAPS[pattern]
    return sum(1 for n in range(first, len(bits)) if bits[n] != bits[n - first] ^ bits[n - second])


class Bench:
    def __init__(self, dut, settings):
        self.dut = dut
        self.settings = settings
        self.model = None
        self.word_ns = 2.0 if settings["rate"] == "16g" else 4.0
        self.failures = []
        self.trace = []
        self.count = 0
        self.model_bits = []
        self.rtl_words = []
        self.levels = []
        self.ups = []
        self.knee_passes = []
        self.last = {}
        self.residuals = {}
        self.level_high = False
        self.control_word = RATE_8G_BIT if settings["rate"] == "8g" else 0
        if settings["pattern"] == "prbs31":
            self.control_word |= PRBS31_BIT

    def load_model(self):
        module = importlib.import_module(os.environ.get("RX_MODEL_MODULE", "rx.model"))
        self.model = module.LaneModel.load(os.environ["RX_MODEL_PARAMS"], bias=self.settings["bias"],
                                           swing_uapp=self.settings["swing_uapp"], rate=self.settings["rate"],
                                           pattern=self.settings["pattern"], seed=self.settings["seed"],
                                           mismatch=self.settings.get("mismatch", True))

    def fail(self, text):
        self.dut._log.error(text)
        self.failures.append(text)

    def read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            self.fail(f"{name} unknown at word {self.count}")
            return 0
        return int(value)

    async def step(self):
        """One word: the RTL's outputs go to the model, and its word goes back in."""
        await FallingEdge(self.dut.clk_500m)
        state = {name: self.read(name) for name in CONTROLS}
        for name in ["ready", "weak_input_timeout", "train_timeout", "word_valid", "word", "reg_rdata"]:
            state[name] = self.read(name)
        state["phase"] = int(self.dut.dut.sequencer.state.value)
        self.record_knee()
        data, level, up = (int(value) for value in self.model.word({name: state[name] for name in CONTROLS}))
        if self.level_high:
            level = 0xFFFF
        self.dut.model_data.value = data
        self.dut.model_level.value = level
        self.dut.up.value = up
        self.model_bits.extend(bits_of(data, 32))
        self.levels.append((data, level))
        self.ups.append(up)
        self.rtl_words.append((state["word"], state["word_valid"]))
        self.count += 1
        state["time_ns"] = round(self.model.time_ns, 3)
        self.trace.append({"time_ns": state["time_ns"], "phase": PHASES.get(state["phase"], str(state["phase"])),
                           **{name: state[name] for name in CODES},
                           "en": "".join(str(state[name]) for name in ["en_bias", "en_clk", "en_fe", "en_eq"]),
                           "hold": state["hold"]})
        self.last = state
        return state

    def record_knee(self):
        """(weight, reading) of each reading of the knee passes, a new list at each pass's first reading."""
        loop = self.dut.dut.slope_loop
        if not loop.state.value.is_resolvable or int(loop.state.value) != KNEE_COMPARE:
            return
        if int(loop.first.value) or not self.knee_passes:
            self.knee_passes.append([])
        self.knee_passes[-1].append((int(loop.weight.value), int(loop.reading.value)))

    def check_knee(self):
        """The weight must be where the last knee pass's own readings put it: one step back from the first step
        that shortened the reading by less than 1/8 of it, past any reading at the top sref code."""
        if not self.knee_passes:
            self.fail("no knee pass took a reading")
            return
        readings = self.knee_passes[-1]
        top = (1 << len(self.dut.sref)) - 1
        expected = readings[-1][0]
        for (weight, previous), (_, reading) in zip(readings, readings[1:]):
            if previous != top and (previous - reading) << KNEE_SHIFT < previous:
                expected = weight
                break
        weights = [weight for weight, _ in readings]
        if weights != list(range(0, KNEE_STEP * len(readings), KNEE_STEP)):
            self.fail(f"the last knee pass read at weights {weights}")
        if self.last["weight"] != expected:
            self.fail(f"the weight is {self.last['weight']} where the knee's readings {readings} put it at {expected}")

    async def write_register(self, address, value):
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value
        self.dut.reg_we.value = 1
        await self.step()
        self.dut.reg_we.value = 0
        await self.step()

    async def read_register(self, address):
        self.dut.reg_addr.value = address
        await self.step()
        await self.step()
        return self.last["reg_rdata"]

    async def reset(self):
        self.dut.rst_n.value = 0
        for _ in range(RESET_WORDS):
            state = await self.step()
        self.check_reset_state(state)
        self.dut.rst_n.value = 1
        start = self.model.time_ns
        # the register block leaves reset two clk_500m edges after rst_n
        for _ in range(3):
            await self.step()
        await self.write_register(CONTROL, self.control_word)
        return start

    async def watched_words(self, count):
        """count words left to the wrapper's idle watch, the last one stepped here.

        The model still takes every word, in order, with the controls of the word before the watch began;
        with the clocks off it sends zeros, which the wrapper already holds.
        """
        controls = {name: self.last[name] for name in CONTROLS}
        self.dut.watch.value = 1
        await ClockCycles(self.dut.clk_500m, count - 1, rising=False)
        for _ in range(count - 1):
            data, level, up = (int(value) for value in self.model.word(controls))
            self.model_bits.extend(bits_of(data, 32))
            self.levels.append((data, level))
            self.ups.append(up)
            # a watched word keeps no RTL word; only the words after ready are compared
            self.rtl_words.append((0, 0))
            self.count += 1
        state = await self.step()
        flags = {name: self.read(f"watch_{name}") for name in ("enables", "codes", "unknown")}
        first = self.read("watch_first")
        self.dut.watch.value = 0
        return state, flags, first

    def check_reset_state(self, state):
        for name in ["en_bias", "en_clk", "en_fe", "en_eq", "ready", "weak_input_timeout", "train_timeout"]:
            if state[name] != 0:
                self.fail(f"{name} is {state[name]} in reset")
        if state["hold"] != 1:
            self.fail("hold is low in reset")

    async def train(self, start_ns):
        """Runs words until ready or a flag; returns the time to that point in us."""
        previous = None
        while self.model.time_ns - start_ns < TRAIN_LIMIT_US * 1000:
            state = await self.step()
            phase = PHASES.get(state["phase"])
            # the code has stood through the trims, and through the trim settle after the refining search
            if previous == "trim" and phase == "refine":
                self.offset_residual("first_search")
            if previous == "refine" and phase == "gain":
                self.offset_residual("refined", limit=5.0)
            previous = phase
            if state["ready"] or state["weak_input_timeout"] or state["train_timeout"]:
                return (self.model.time_ns - start_ns) / 1000
        self.fail(f"neither ready nor a flag within {TRAIN_LIMIT_US} us")
        return None

    def offset_residual(self, name, limit=None):
        residual = getattr(self.model, "offset_residual_ua", None)
        if not callable(residual):
            self.fail("the model states no offset residual, so the offset search cannot be checked")
            return
        value = float(residual())
        self.residuals[name] = round(value, 3)
        if limit is not None and abs(value) > limit:
            self.fail(f"the offset search leaves {value:.2f} uA, outside the +-{limit:.0f} uA of the trim loop")

    def check_phase_order(self, end):
        seen = []
        for entry in self.trace:
            if not seen or seen[-1] != entry["phase"]:
                seen.append(entry["phase"])
        order = ["power", "offset", "trim", "refine", "gain", "slope"]
        if seen[:len(order)] != order:
            self.fail(f"training phases ran as {seen[:8]}")
        if seen[-1] != end:
            self.fail(f"training ended in {seen[-1]}, not {end}")
        held = [entry["hold"] for entry in self.trace if entry["phase"] in ("power", "offset", "trim")]
        if any(value != 1 for value in held):
            self.fail("hold fell before the second offset search")
        return seen

    def check_wake_order(self, entries):
        """Enables rise bias, clocks, front end, equaliser, and hold falls last."""
        rises = {}
        hold_fall = None
        previous = entries[0]
        for index, entry in enumerate(entries[1:], 1):
            for bit, name in enumerate(["bias", "clk", "fe", "eq"]):
                if entry["en"][bit] == "1" and previous["en"][bit] == "0" and name not in rises:
                    rises[name] = index
            if entry["hold"] == 0 and previous["hold"] == 1 and hold_fall is None:
                hold_fall = index
            previous = entry
        order = [rises.get(name) for name in ["bias", "clk", "fe", "eq"]] + [hold_fall]
        if None in order or order != sorted(order) or len(set(order)) != len(order):
            self.fail(f"wake order (bias, clk, fe, eq rising, hold falling at word) is {order}")

    async def check_trained(self, words=CHECK_WORDS, balance=True):
        """Errors, gearbox, gain target and slope decisions over words after ready."""
        errors_before = await self.read_register(ERRORS)
        first = self.count
        for _ in range(words):
            state = await self.step()
            if not state["ready"]:
                self.fail(f"ready fell at word {self.count} after training")
                break
        errors_after = await self.read_register(ERRORS)
        if errors_after != errors_before:
            self.fail(f"the PRBS checker counted {errors_after - errors_before} errors over {words} words after ready")
        received = self.model_bits[32 * first:32 * self.count]
        broken = recurrence_errors(received, self.settings["pattern"])
        if broken:
            self.fail(f"{broken} bits of the model's output break the {self.settings['pattern']} recurrence after ready")
        self.check_gearbox(first)
        if balance:
            self.check_level_balance(first)
        sref = 6 if self.settings["rate"] == "8g" else 12
        if self.last["sref"] != sref:
            self.fail(f"sref is {self.last['sref']} at {self.settings['rate']}, not {sref}")
        return errors_after - errors_before

    def check_gearbox(self, first):
        """The RTL words must be the model's bit stream at one fixed lag."""
        words = [(index, value) for index, (value, valid) in enumerate(self.rtl_words) if valid and index >= first]
        if len(words) < 16:
            self.fail("fewer than 16 valid words after ready")
            return
        lag = None
        index, value = words[0]
        for candidate in range(32, 32 * 6):
            start = 32 * index - candidate
            if start >= 0 and sum(self.model_bits[start + i] << i for i in range(32)) == value:
                lag = candidate
                break
        if lag is None:
            self.fail("no lag of the model's stream matches the RTL word")
            return
        wrong = 0
        for index, value in words:
            start = 32 * index - lag
            if sum(self.model_bits[start + i] << i for i in range(32)) != value:
                wrong += 1
        if wrong:
            self.fail(f"{wrong} RTL words differ from the model's stream at a lag of {lag} bits")

    def check_level_balance(self, first):
        """The gain loop settles where a settled 1 is above the target half the time, or rests at the end
        of its range on the side that the level asks for."""
        above = counted = 0
        previous = [0, 0]
        for data, level in self.levels[first:]:
            bits = previous + bits_of(data, 32)
            for k in range(16):
                if bits[2 * k + 2] and bits[2 * k + 1] and bits[2 * k]:
                    counted += 1
                    above += (level >> k) & 1
            previous = bits[-2:]
        share = above / counted if counted else 0.0
        gain = self.last["gain"]
        at_end = (gain == 31 and share < 0.1) or (gain == 0 and share > 0.9)
        if not counted or not (0.1 <= share <= 0.9 or at_end):
            self.fail(f"a settled 1 is above the level target in {share:.2f} of {counted} cases after training")
        self.check_knee()

    def codes(self):
        return {name: self.last[name] for name in CODES}

    async def record_eye(self, result):
        """The refining search's eye span and the weak-input threshold, both in offset codes."""
        value = await self.read_register(EYE)
        result["eye_span_codes"] = value & 0x7F
        result["eye_threshold_codes"] = (value >> 8) & 0x7F

    async def wait_ready(self, limit_ns, what):
        start = self.model.time_ns
        while self.model.time_ns - start < limit_ns:
            state = await self.step()
            if state["ready"] or state["train_timeout"]:
                break
        if not self.last["ready"]:
            self.fail(f"no ready within {limit_ns / 1000:.0f} us of {what} (phase {PHASES.get(self.last['phase'])}, "
                      f"time-out {self.last['train_timeout']}, enables {self.trace[-1]['en']})")
            return None
        return self.model.time_ns - start

    def check_awake(self, what):
        if self.trace[-1]["en"] != "1111" or self.last["hold"] != 0:
            self.fail(f"after {what} the enables are {self.trace[-1]['en']} and hold is {self.last['hold']}")


async def cold(bench, result):
    start = await bench.reset()
    time_us = await bench.train(start)
    last = bench.last
    result["weak_input_timeout"] = last["weak_input_timeout"]
    result["train_timeout"] = last["train_timeout"]
    if not last["ready"]:
        bench.fail(f"training ended without ready (weak {last['weak_input_timeout']}, "
                   f"time-out {last['train_timeout']}, phase {PHASES.get(last['phase'])})")
        return
    result["ready"] = 1
    result["cold_training_us"] = time_us
    if time_us > COLD_LIMIT_US:
        bench.fail(f"cold training took {time_us:.2f} us, more than {COLD_LIMIT_US}")
    bench.check_phase_order("ready")
    bench.check_wake_order(bench.trace[RESET_WORDS - 1:])
    await bench.record_eye(result)
    await bench.check_trained()


async def weak(bench, result):
    start = await bench.reset()
    time_us = await bench.train(start)
    last = bench.last
    result["weak_input_timeout"] = last["weak_input_timeout"]
    result["train_timeout"] = last["train_timeout"]
    result["flag_us"] = time_us
    if last["ready"] or not last["weak_input_timeout"] or last["train_timeout"]:
        bench.fail(f"15 uApp ended with ready {last['ready']}, weak {last['weak_input_timeout']}, "
                   f"time-out {last['train_timeout']}")
    if last["gain"] != 31:
        bench.fail(f"weak input flagged at gain {last['gain']}, not the top code")
    seen = bench.check_phase_order("weak")
    if "check" in seen:
        bench.fail("the PRBS check ran before the weak-input flag")
    # the flag holds and nothing else moves
    for _ in range(64):
        state = await bench.step()
        if not state["weak_input_timeout"] or state["ready"]:
            bench.fail("the weak-input flag did not hold")
            break
    await bench.record_eye(result)


async def reset_mid(bench, result):
    start = await bench.reset()
    gain_words = 0
    while bench.model.time_ns - start < TRAIN_LIMIT_US * 1000:
        state = await bench.step()
        if PHASES.get(state["phase"]) == "gain":
            gain_words += 1
            if gain_words == 40:
                break
    if gain_words < 40:
        bench.fail("training never reached its gain pass before the reset")
    result["reset_at_ns"] = bench.model.time_ns
    first = len(bench.trace)
    start = await bench.reset()
    time_us = await bench.train(start)
    last = bench.last
    result["weak_input_timeout"] = last["weak_input_timeout"]
    result["train_timeout"] = last["train_timeout"]
    if not last["ready"]:
        bench.fail("training after the reset in the middle ended without ready")
        return
    result["ready"] = 1
    result["cold_training_us"] = time_us
    phases = [entry["phase"] for entry in bench.trace[first:]]
    if "offset" not in phases:
        bench.fail("training did not start again from the offset search after the reset")
    await bench.check_trained()


async def idle(bench, result):
    start = await bench.reset()
    time_us = await bench.train(start)
    if not bench.last["ready"]:
        bench.fail("training ended without ready before idle")
        return
    result["cold_training_us"] = time_us
    trained = bench.codes()

    # idle on the pin, only the word clocks running; after the first words the wrapper watches
    bench.dut.idle_req.value = 1
    idle_start = bench.model.time_ns
    idle_words = round(IDLE_US * 1000 / bench.word_ns)

    def idle_fault(state):
        if bench.model.time_ns - idle_start > 5 * bench.word_ns:
            if any(state[name] for name in ["en_bias", "en_clk", "en_fe", "en_eq", "ready"]) or not state["hold"]:
                bench.fail(f"idle at {bench.model.time_ns - idle_start:.0f} ns: enables {bench.trace[-1]['en']}, "
                           f"hold {state['hold']}, ready {state['ready']}")
                return True
        if bench.codes() != trained:
            bench.fail(f"codes changed in idle: {bench.codes()} from {trained}")
            return True
        return False

    faulty = False
    for _ in range(IDLE_STEPPED):
        faulty = idle_fault(await bench.step())
        if faulty:
            break
    if not faulty:
        state, flags, first = await bench.watched_words(idle_words - IDLE_STEPPED)
        at_ns = (IDLE_STEPPED + first) * bench.word_ns
        if flags["enables"]:
            bench.fail(f"idle at {at_ns:.0f} ns: an enable or ready rose or hold fell")
        if flags["codes"]:
            bench.fail(f"codes changed in idle at {at_ns:.0f} ns")
        if flags["unknown"]:
            bench.fail(f"an output was unknown in idle at {at_ns:.0f} ns")
        if not any(flags.values()):
            idle_fault(state)

    bench.dut.idle_req.value = 0
    wake_start = bench.model.time_ns
    first = len(bench.trace)
    while bench.model.time_ns - wake_start < 2000:
        state = await bench.step()
        if state["ready"] or state["train_timeout"]:
            break
    if not bench.last["ready"]:
        bench.fail("no ready within 2 us of the wake")
        return
    wake_ns = bench.model.time_ns - wake_start
    result["wake_ns"] = wake_ns
    result["ready"] = 1
    if wake_ns > WAKE_LIMIT_NS:
        bench.fail(f"wake took {wake_ns:.0f} ns, more than {WAKE_LIMIT_NS:.0f}")
    bench.check_wake_order(bench.trace[first - 1:])
    if bench.codes() != trained:
        bench.fail(f"codes after the wake {bench.codes()} differ from the trained {trained}")
    if "offset" in [entry["phase"] for entry in bench.trace[first:]]:
        bench.fail("the wake retrained")

    # the 16 words that made ready, taken from the RTL's own words
    rtl_bits = []
    for value, valid in bench.rtl_words[-17:-1]:
        rtl_bits.extend(bits_of(value, 32))
    broken = recurrence_errors(rtl_bits, bench.settings["pattern"])
    if broken:
        bench.fail(f"{broken} bits of the 16 words before ready after the wake break the PRBS recurrence")
    # The trim loop may still be taking out its droop, which moves the level statistics but not the
    # decisions, so only the errors and the gearbox are checked here.
    await bench.check_trained(balance=False)


async def prbs31(bench, result):
    if bench.settings["pattern"] != "prbs31":
        bench.fail("the prbs31 case needs the model's PRBS31 pattern")
        return
    start = await bench.reset()
    time_us = await bench.train(start)
    if not bench.last["ready"]:
        bench.fail("training on PRBS31 ended without ready")
        return
    result["ready"] = 1
    result["cold_training_us"] = time_us
    if not (await bench.read_register(CONTROL)) & PRBS31_BIT:
        bench.fail("the control register does not hold the PRBS31 selection")
    await bench.record_eye(result)
    result["prbs31_errors"] = await bench.check_trained(max(CHECK_WORDS, 256))


async def interrupted(bench, result, how):
    """Retrain or idle at a word of the first gain pass, with the gain loop walking down. The next
    offset searches must run at the search codes, and training must end trained and error-free."""
    start = await bench.reset()
    gain_words = 0
    while bench.model.time_ns - start < TRAIN_LIMIT_US * 1000:
        state = await bench.step()
        if PHASES.get(state["phase"]) == "gain":
            bench.level_high = True
            gain_words += 1
            if gain_words == INTERRUPT_WORD:
                break
    if gain_words < INTERRUPT_WORD:
        bench.fail(f"training never reached word {INTERRUPT_WORD} of its gain pass")
        return
    result["interrupt_gain"] = bench.last["gain"]
    if bench.last["gain"] >= 16:
        bench.fail(f"the gain loop had not stepped down by word {INTERRUPT_WORD} (gain {bench.last['gain']})")
    result["interrupt_at_ns"] = bench.model.time_ns
    first = len(bench.trace)
    if how == "retrain":
        await bench.write_register(CONTROL, bench.control_word | RETRAIN_BIT)
    else:
        bench.dut.idle_req.value = 1
        for _ in range(INTERRUPT_IDLE_WORDS):
            await bench.step()
        bench.dut.idle_req.value = 0

    # The searches after the interruption, the level still forced. The sequencer's load lands one word
    # into a phase, so each phase's first word is not checked.
    restart_ns = bench.model.time_ns
    seen = [PHASES.get(bench.last["phase"])]
    moved = None
    while bench.model.time_ns - restart_ns < TRAIN_LIMIT_US * 1000:
        state = await bench.step()
        phase = PHASES.get(state["phase"])
        entered = seen[-1] != phase
        if entered:
            seen.append(phase)
        if phase in ("offset", "refine") and not entered \
                and (state["gain"], state["weight"]) != (SEARCH_GAIN, MID_WEIGHT):
            if moved is None:
                moved = f"gain {state['gain']} and weight {state['weight']} in the {phase} phase at word {bench.count}"
        if phase == "trim":
            bench.level_high = False
        if phase == "gain" or state["ready"] or state["train_timeout"] or state["weak_input_timeout"]:
            break
    if moved:
        bench.fail(f"after the {how} the searches ran at {moved}, not at {SEARCH_GAIN} and {MID_WEIGHT}")
    if seen[:4] != ["power", "offset", "trim", "refine"]:
        bench.fail(f"after the {how} the phases ran as {seen[:6]}")
    bench.level_high = False

    time_us = await bench.train(restart_ns)
    last = bench.last
    result["weak_input_timeout"] = last["weak_input_timeout"]
    result["train_timeout"] = last["train_timeout"]
    if not last["ready"]:
        bench.fail(f"training after the {how} ended without ready")
        return
    result["ready"] = 1
    result["cold_training_us"] = time_us
    await bench.record_eye(result)
    await bench.check_trained()


async def retrain_mid(bench, result):
    await interrupted(bench, result, "retrain")


async def idle_mid(bench, result):
    await interrupted(bench, result, "idle")


async def idle_word(bench, result):
    """A trained slice idled for one word, on the pin and then through the register, must wake by itself."""
    start = await bench.reset()
    time_us = await bench.train(start)
    if not bench.last["ready"]:
        bench.fail("training ended without ready before the one-word idles")
        return
    result["cold_training_us"] = time_us
    trained = bench.codes()
    wakes = {}

    for source in ("pin", "register"):
        first = len(bench.trace)
        if source == "pin":
            # one sample of the synchroniser
            bench.dut.idle_req.value = 1
            await bench.step()
            bench.dut.idle_req.value = 0
        else:
            # 0x0001 and then 0x0000 on the next clk_500m edge
            bench.dut.reg_addr.value = CONTROL
            bench.dut.reg_wdata.value = bench.control_word | IDLE_BIT
            bench.dut.reg_we.value = 1
            await bench.step()
            bench.dut.reg_wdata.value = bench.control_word
            await bench.step()
            bench.dut.reg_we.value = 0
        for _ in range(16):
            if not bench.last["ready"]:
                break
            await bench.step()
        if bench.last["ready"]:
            bench.fail(f"a one-word idle on the {source} left ready high")
            return
        wake_ns = await bench.wait_ready(2000, f"a one-word idle on the {source}")
        if wake_ns is None:
            return
        wakes[source] = round(wake_ns, 3)
        bench.check_awake(f"a one-word idle on the {source}")
        if bench.codes() != trained:
            bench.fail(f"codes after a one-word idle on the {source} {bench.codes()} differ from the trained {trained}")
        if "offset" in [entry["phase"] for entry in bench.trace[first:]]:
            bench.fail(f"a one-word idle on the {source} retrained")
        await bench.check_trained(words=64 if source == "pin" else CHECK_WORDS, balance=False)
    result["ready"] = 1
    result["one_word_wake_ns"] = wakes


CASES = {"cold": cold, "weak": weak, "reset_mid": reset_mid, "idle": idle, "prbs31": prbs31,
         "retrain_mid": retrain_mid, "idle_mid": idle_mid, "idle_word": idle_word}


@cocotb.test()
async def run(dut):
    settings = json.loads(os.environ["RX_CASE"])
    folder = Path(settings["folder"])
    dut.rst_n.value = 0
    dut.model_data.value = 0
    dut.model_level.value = 0
    dut.up.value = 0
    dut.idle_req.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    dut.watch.value = 0
    await RisingEdge(dut.clk_500m)

    bench = Bench(dut, settings)
    result = {"case": settings["case"], "ready": 0, "cold_training_us": None, "weak_input_timeout": 0,
              "train_timeout": 0, "codes": {}, "failures": [], "trace": [], "wake_ns": None}
    if settings["case"] not in CASES:
        bench.fail(f"no case {settings['case']}; there are {sorted(CASES)}")
    else:
        try:
            bench.load_model()
            await CASES[settings["case"]](bench, result)
        except Exception as error:  # a crash is a failure of the case, still written out
            bench.fail(f"harness error at word {bench.count}: {type(error).__name__}: {error}")
    if bench.last:
        result["codes"] = bench.codes()
        result["weak_input_timeout"] = bench.last["weak_input_timeout"]
        result["train_timeout"] = bench.last["train_timeout"]
    result["words"] = bench.count
    result["knee_readings"] = bench.knee_passes
    result["offset_residual_ua"] = bench.residuals
    result["failures"] = bench.failures
    result["trace"] = bench.trace
    with open(folder / "result.json", "w") as handle:
        json.dump(result, handle, separators=(",", ":"))
    assert not bench.failures, "; ".join(bench.failures)
