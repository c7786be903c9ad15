import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from varislope import measure

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "vs_search.sv"
SEARCH_BENCH = ROOT / "benches" / "search_tb.sv"
RESET_BENCH = ROOT / "benches" / "reset_tb.sv"

REACHES = 4
CODES = 16
FIRST_CODE = 8
SETTINGS = REACHES * CODES
POINTS = 4064                  # one PRBS7 period at 1 Gb/s, a point every 31.25 ps
PEAK_HITS = 4
FINE_BELOW = 120               # codes of the 320 mV range
FULL_SCALE = 255
VALID, EMPTY, OVERLOADED, NONE = range(4)
RECORD_FIELDS = 6              # hit, th, range, sign, reach, trim
TIMEOUT_S = 3600

# The search bench's fixed sequence: two searches to done, then one stopped by pd and one by
# cal falling.
FULL_SEARCHES = 2
ABORTED_SEARCHES = 2


class LogicError(RuntimeError):
    """A logic simulation that did not run, or whose output cannot be read."""


# ALGORITHM

def p30_hits(samples):
    """The least count at which at least 35% of the samples hit, 20 * count >= 7 * samples."""
    return (7 * samples + 19) // 20


@dataclass(frozen=True)
class Setting:
    reach: int
    code: int
    peak: int
    p30: int
    coarse: bool               # kept on the 320 mV range

    @property
    def grade(self):
        if self.coarse and self.peak == FULL_SCALE:
            return OVERLOADED
        if self.peak == 0:
            return EMPTY
        return VALID


def tie_key(setting):
    return setting.reach, abs(setting.code - FIRST_CODE), setting.code


def better(new, best):
    """Whether new displaces best, the best so far or None.

    A valid setting beats an empty one (peak 0), which beats an overloaded one. Within a grade
    the larger p30 / peak wins, then the lower reach, the code nearer 8 and the lower code.
    """
    if best is None:
        return True
    if new.grade != best.grade:
        return new.grade < best.grade
    new_product = new.p30 * best.peak
    best_product = best.p30 * new.peak
    if new_product != best_product:
        return new_product > best_product
    return tie_key(new) < tie_key(best)


def search_order(measure_setting, settings):
    """The four reaches at code 8, then the sixteen codes at the best reach.

    measure_setting(reach, code) gives a Setting. Each one is appended to settings as it is
    measured, and the best of the codes is returned.
    """
    best = None
    for reach in range(REACHES):
        setting = measure_setting(reach, FIRST_CODE)
        settings.append(setting)
        if better(setting, best):
            best = setting
    chosen = best.reach
    best = None
    for code in range(CODES):
        setting = measure_setting(chosen, code)
        settings.append(setting)
        if better(setting, best):
            best = setting
    return best


def counts_of(setting):
    return 16 if setting.coarse else 24


def search_cycles(settings, samples, hold):
    """Clock edges from the first after cal rises to the one that raises done.

    Two synchronizer edges, then for each setting the hold, SAMPLES + 3 edges a count (the
    threshold, the samples and two edges of drain) and two edges to score it and move on.
    """
    return 2 + sum(hold + counts_of(setting) * (samples + 3) + 2 for setting in settings)


# REPLAY OF THE COUNTED DECISIONS

class Divergence(Exception):
    """The logic counted other decisions than the reference expects."""


class Ended(Exception):
    """The decisions of a stopped search ran out."""


class Decisions:
    """The decisions that the logic counted in one search, a count at a time."""

    def __init__(self, records, samples):
        self.records = np.asarray(records, dtype=np.int64).reshape(-1, RECORD_FIELDS)
        self.samples = samples
        self.position = 0
        self.signs = np.arange(samples) % 2

    @property
    def left(self):
        return len(self.records) - self.position

    def count(self, trial, coarse, reach, code):
        block = self.records[self.position:self.position + self.samples]
        where = (f"count {self.position // self.samples + 1} at reach {reach} code {code}, "
                 f"th {trial} on the {320 if coarse else 160} mV range")
        for column, name, value in ((1, "th", trial), (2, "range", int(coarse)), (4, "reach", reach),
                                    (5, "trim", code)):
            wrong = np.flatnonzero(block[:, column] != value)
            if wrong.size:
                raise Divergence(f"{where}: {name} {block[wrong[0], column]} at sample {wrong[0]}")
        wrong = np.flatnonzero(block[:, 3] != self.signs[:len(block)])
        if wrong.size:
            raise Divergence(f"{where}: sign {block[wrong[0], 3]} at sample {wrong[0]}")
        if len(block) < self.samples:
            raise Ended
        self.position += self.samples
        return int(np.sum(block[:, 0] ^ block[:, 3]))


def binary_search(decisions, need, coarse, reach, code):
    found = 0
    for bit in range(7, -1, -1):
        trial = found | 1 << bit
        if decisions.count(trial, coarse, reach, code) >= need:
            found = trial
    return found


def measure_decisions(decisions, reach, code):
    peak = binary_search(decisions, PEAK_HITS, True, reach, code)
    coarse = peak >= FINE_BELOW
    if not coarse:
        peak = binary_search(decisions, PEAK_HITS, False, reach, code)
    p30 = binary_search(decisions, p30_hits(decisions.samples), coarse, reach, code)
    return Setting(reach, code, peak, p30, coarse)


@dataclass
class Replay:
    settings: list
    choice: Setting | None     # None where the decisions ended or diverged first
    error: str | None


def replay(records, samples):
    decisions = Decisions(records, samples)
    settings = []
    try:
        choice = search_order(lambda reach, code: measure_decisions(decisions, reach, code), settings)
    except Ended:
        return Replay(settings, None, None)
    except Divergence as error:
        return Replay(settings, None, str(error))
    if decisions.left:
        return Replay(settings, choice, f"{decisions.left} decisions counted after the last setting")
    return Replay(settings, choice, None)


# SEARCH BENCH LOG

@dataclass
class SearchLog:
    number: int
    lines: list = field(default_factory=list)
    settings: list = field(default_factory=list)
    done: tuple | None = None  # reach, code, cycles

    def records(self):
        if not self.lines:
            return np.zeros((0, RECORD_FIELDS), dtype=np.int64)
        return np.array(" ".join(self.lines).split(), dtype=np.int64).reshape(-1, RECORD_FIELDS)


@dataclass
class BenchLog:
    searches: list
    failures: list


RECORD = re.compile(r"[01] \d{1,3} [01] [01] [0-3] \d{1,2}")


def integers(words, count, line):
    if len(words) != count or not all(word.lstrip("-").isdigit() for word in words):
        raise LogicError(f"search bench log: garbled line {line!r}")
    return [int(word) for word in words]


def read_log(path):
    searches = []
    failures = []
    ended = None
    for line in Path(path).read_text().splitlines():
        if ended is not None:
            raise LogicError(f"search bench log: {line!r} after its end")
        words = line.split()
        if RECORD.fullmatch(line):
            if not searches:
                raise LogicError("search bench log: decisions before the first search")
            searches[-1].lines.append(line)
        elif words[:1] == ["search"]:
            searches.append(SearchLog(integers(words[1:], 1, line)[0]))
        elif words[:1] == ["setting"] and searches:
            reach, code, peak, p30, coarse = integers(words[1:], 5, line)
            searches[-1].settings.append(Setting(reach, code, peak, p30, bool(coarse)))
        elif words[:1] == ["done"] and searches:
            searches[-1].done = tuple(integers(words[1:], 3, line))
        elif words[:1] == ["fail"]:
            failures.append(line[5:])
        elif words[:1] == ["run"]:
            continue
        elif words[:1] == ["end"]:
            ended = integers(words[1:], 1, line)[0]
        else:
            raise LogicError(f"search bench log: garbled line {line!r}")
    if ended is None:
        raise LogicError(f"search bench log {path} has no end line")
    if ended != len(failures):
        raise LogicError(f"search bench log: {ended} failures at its end, {len(failures)} listed")
    return BenchLog(searches, failures)


@dataclass
class SearchResult:
    failures: list
    choice: tuple | None       # reach, code of the first search
    cycles: int | None
    settings: list             # Setting of the first search, as the reference measured it
    choices: list              # reach, code of every search to done
    seconds: float             # Icarus run time


def check_search(search, samples, hold):
    """Failures of one search against the reference fed with its own counted decisions."""
    name = f"search {search.number}"
    failures = []
    result = replay(search.records(), samples)
    if result.error:
        failures.append(f"{name}: {result.error}")
    logged = search.settings
    for index, (got, expected) in enumerate(zip(logged, result.settings)):
        if got != expected:
            failures.append(f"{name}: setting {index + 1} {got} in the logic, {expected} in the reference")
    if search.done is None:
        if len(logged) > len(result.settings) or len(result.settings) - len(logged) > 1:
            failures.append(f"{name}: {len(logged)} settings closed in the logic, "
                            f"{len(result.settings)} measured by the reference")
        return failures, result
    if result.choice is None:
        if not result.error:
            failures.append(f"{name}: done after {len(result.settings)} of 20 settings")
        return failures, result
    if len(logged) != len(result.settings):
        failures.append(f"{name}: {len(logged)} settings closed in the logic, {len(result.settings)} in the reference")
    reach, code, cycles = search.done
    if (reach, code) != (result.choice.reach, result.choice.code):
        failures.append(f"{name}: chose reach {reach} code {code}, the reference reach "
                        f"{result.choice.reach} code {result.choice.code}")
    expected_cycles = search_cycles(result.settings, samples, hold)
    if cycles != expected_cycles:
        failures.append(f"{name}: done after {cycles} cycles, the reference {expected_cycles}")
    return failures, result


def check_log(log, samples, hold, single=False):
    failures = [f"bench: {text}" for text in log.failures]
    full = [search for search in log.searches if search.done is not None]
    aborted = [search for search in log.searches if search.done is None]
    expected = (1, 0) if single else (FULL_SEARCHES, ABORTED_SEARCHES)
    if (len(full), len(aborted)) != expected:
        failures.append(f"{len(full)} searches to done and {len(aborted)} stopped, "
                        f"the bench drives {expected[0]} and {expected[1]}")
    results = []
    for search in log.searches:
        found, result = check_search(search, samples, hold)
        failures += found
        results.append((search, result))
    return failures, results


# ICARUS

def simulate(command, folder, timeout=TIMEOUT_S):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"{command[0]}: {error}") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"\b(ERROR|FATAL|error|sorry)\b", output):
        raise LogicError(f"{' '.join(command[:2])} failed ({result.returncode}): {output.strip()[-2000:]}")
    return result.stdout


def compile_bench(bench, top, folder, parameters=(), rtl=RTL):
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(program)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    simulate(command + [str(bench), str(rtl)], folder)
    if not program.is_file():
        raise LogicError(f"iverilog wrote no {program}")
    return program


def write_memory(waves, path):
    """The waves (64 settings by 4064 points, volts) as 32-bit two's complement microvolts."""
    waves = np.asarray(waves, dtype=float)
    if waves.shape != (SETTINGS, POINTS):
        raise LogicError(f"waves of shape {waves.shape}, not {(SETTINGS, POINTS)}")
    if not np.all(np.isfinite(waves)):
        raise LogicError("waves hold a value that is not finite")
    microvolts = np.rint(waves * 1e6).astype(np.int64)
    if np.any(np.abs(microvolts) >= 2 ** 31):
        raise LogicError("waves beyond 32 bits of microvolts")
    words = microvolts.ravel() & 0xFFFFFFFF
    Path(path).write_text("\n".join(f"{word:08x}" for word in words) + "\n")


def run_search(waves, period_ps=10000.0, shares=(0.07, 0.11), seed=1, offset_uv=0, samples=1024, hold=1024,
               folder=ROOT / "build" / "searchlogic", rtl=RTL, single=False):
    """Run the search bench on waves (volts, setting = reach * 16 + code) and check it.

    With single, the bench stops after its first search to done and the pass-through after it.
    """
    if samples < 8 or samples % 2:
        raise LogicError(f"samples {samples}: an even count of at least 8")
    if hold < 2:
        raise LogicError(f"hold {hold}: at least 2 cycles")
    if not period_ps > 0 or len(shares) != 2 or min(shares) < 0:
        raise LogicError(f"ring period {period_ps} ps with dither shares {shares}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_memory(waves, folder / "waves.hex")
    program = compile_bench(SEARCH_BENCH, "search_tb", folder, [("SAMPLES", samples), ("HOLD", hold)], rtl)
    log = folder / "search.log"
    log.unlink(missing_ok=True)
    start = time.monotonic()
    simulate(["vvp", "-n", str(program), f"+waves={folder / 'waves.hex'}", f"+log={log}",
              f"+period={period_ps:.6f}", f"+share0={shares[0]:.6f}", f"+share1={shares[1]:.6f}",
              f"+seed={int(seed)}", f"+offset={int(offset_uv)}"] + (["+single"] if single else []), folder)
    seconds = time.monotonic() - start
    failures, results = check_log(read_log(log), samples, hold, single)
    full = [(search, result) for search, result in results if search.done is not None]
    choices = [search.done[:2] for search, _ in full]
    first = full[0] if full else None
    return SearchResult(
        failures=failures,
        choice=first[0].done[:2] if first else None,
        cycles=first[0].done[2] if first else None,
        settings=first[1].settings if first else [],
        choices=choices,
        seconds=seconds,
    )


# RESET TEST

def read_reset(text):
    """Unknown outputs from the reset bench's output."""
    unknown = 0
    finished = False
    summary = None
    for line in text.splitlines():
        words = line.split()
        if not words or re.fullmatch(r"\S+:\d+: \$finish called at .*", line):
            continue
        if words[0] == "unknown" and len(words) == 4:
            unknown += 1
        elif words[0] == "finished" and len(words) == 4:
            finished = True
        elif words[0] == "unknowns" and len(words) == 4 and words[2] == "checks":
            summary = integers([words[1], words[3]], 2, line)
        else:
            raise LogicError(f"reset bench: garbled line {line!r}")
    if summary is None:
        raise LogicError("reset bench: no summary line")
    unknowns, checks = summary
    if not finished:
        raise LogicError("reset bench: the search never finished after release")
    if unknowns != unknown or checks == 0:
        raise LogicError(f"reset bench: {unknowns} unknowns and {checks} checks in its summary, "
                         f"{unknown} outputs listed")
    return unknowns


def reset_test(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = compile_bench(RESET_BENCH, "reset_tb", folder)
    return read_reset(simulate(["vvp", "-n", str(program)], folder))


def main(argv):
    if argv[1:] != ["reset"]:
        print("usage: python3 -m varislope.searchlogic reset", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    try:
        unknowns = reset_test(folder)
    except (LogicError, OSError) as error:
        print(f"searchlogic reset: {error}", file=sys.stderr)
        return 1
    measure.print_figures({"unknowns": unknowns})
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
