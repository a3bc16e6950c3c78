import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from icetap.stress import StressError, devices

ANALYSIS = re.compile(r"^\s*(tran|ac|dc|op|noise|run)\b", re.IGNORECASE)
DOT_ANALYSIS = re.compile(r"^\s*\.(tran|ac|dc|op|noise)\b", re.IGNORECASE)
PHASE = "budget phase:"
SPAN = "budget span:"
BEGIN = "budget rusage begin"
END = "budget rusage end"
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no simulations run",
                    re.IGNORECASE | re.MULTILINE)
FIELDS = {"Transient timepoints": "points", "Total iterations": "iterations",
          "Total analysis time (seconds)": "seconds", "Matrix load time": "load_seconds"}


class BudgetError(Exception):
    """The run cannot be costed."""


@dataclass
class Phase:
    command: str         # the analysis line as ngspice expanded it
    span: float          # s simulated, 0 for an analysis without time
    points: int
    iterations: int
    seconds: float       # analysis time
    load_seconds: float  # device evaluation


def measured(line, timed):
    """Control lines that cost the analysis on the line given."""
    usage = [f"echo \"{BEGIN}\"", "rusage all", f"echo \"{END}\""]
    span = ["let budget_span = time[length(time) - 1]"] if timed else ["let budget_span = 0"]
    return usage + [line, f"echo \"{PHASE} {line.strip()}\""] + span + \
        [f"echo \"{SPAN} $&budget_span\""] + usage


def instrument(deck):
    """The deck with each analysis bracketed by rusage, so that it can be costed alone."""
    lines = deck.splitlines()
    dotted = [match.group(1).lower() for match in map(DOT_ANALYSIS.match, lines) if match]
    out, inside, control = [], False, False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = control = True
        elif word.startswith(".endc"):
            inside = False
        if inside and (match := ANALYSIS.match(line)):
            timed = match.group(1).lower() == "tran" or match.group(1).lower() == "run" and "tran" in dotted
            out += measured(line, timed)
            continue
        if word == ".end" and dotted and not control:
            out += [".control", *measured("run", "tran" in dotted), ".endc"]
        out.append(line)
    if not any(line.startswith("echo \"" + PHASE) for line in out):
        raise BudgetError("the deck holds no analysis to cost")
    return "\n".join(out) + "\n"


def number(text, where):
    try:
        return float(text.split()[0])
    except (ValueError, IndexError):
        raise BudgetError(f"line {where}: '{text.strip()}' holds no number")


def phases(log):
    """Each marked analysis of an instrumented run's log: the rusage figures after it less
    those before it."""
    lines = log.splitlines()
    events = []
    index = 0
    while index < len(lines):
        line = lines[index].strip()
        if line == BEGIN:
            found = {}
            index += 1
            while index < len(lines) and lines[index].strip() != END:
                name, sep, value = lines[index].partition("=")
                if sep and name.strip() in FIELDS:
                    found[FIELDS[name.strip()]] = number(value, index + 1)
                index += 1
            if index == len(lines):
                raise BudgetError("a rusage block has no end")
            missing = sorted(set(FIELDS.values()) - set(found))
            if missing:
                raise BudgetError(f"line {index + 1}: rusage gave no {', '.join(missing)}")
            events.append(("usage", found))
        elif line.startswith(PHASE):
            events.append(("phase", line[len(PHASE):].strip()))
        elif line.startswith(SPAN):
            events.append(("span", number(line[len(SPAN):], index + 1)))
        index += 1
    result = []
    for at, (kind, command) in enumerate(events):
        if kind != "phase":
            continue
        if at < 1 or at + 2 >= len(events) or events[at - 1][0] != "usage" or \
                [kind for kind, _ in events[at + 1:at + 3]] != ["span", "usage"]:
            raise BudgetError(f"phase '{command}' lacks its rusage figures or its span")
        before, span, after = events[at - 1][1], events[at + 1][1], events[at + 2][1]
        difference = {key: after[key] - before[key] for key in FIELDS.values()}
        if any(value < 0 for value in difference.values()):
            raise BudgetError(f"phase '{command}': a rusage figure fell")
        result.append(Phase(command, span, int(difference["points"]), int(difference["iterations"]),
                            difference["seconds"], difference["load_seconds"]))
    if not result:
        raise BudgetError("the log holds no costed phase")
    return result


def run(folder, init_dir, scratch):
    """Copy a signoff run folder, instrument its deck, run ngspice and return the log."""
    folder, scratch = Path(folder), Path(scratch)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise BudgetError(f"{folder}: no run.sp")
    for path in folder.glob("*.spice"):
        shutil.copy(path, scratch / path.name)
    (scratch / "run.sp").write_text(instrument(deck.read_text()))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init_dir), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    # ngspice -b exits 0 after most errors, so the log is read for them too
    failed = FAILED.search(log)
    if done.returncode != 0 or failed:
        said = log[failed.start():].splitlines()[0].strip() if failed else ""
        raise BudgetError(f"ngspice exited {done.returncode}" + (f" after '{said}'" if said else ""))
    return log


def table(name, count, found):
    lines = [f"{name}: {count} MOS devices"]
    for phase in found:
        per_device = phase.load_seconds / (count * phase.iterations) * 1e6 if count and phase.iterations else 0
        per_ns = phase.seconds / (count * phase.span * 1e9) * 1e3 if count and phase.span else 0
        lines.append(f"  {phase.command}: {phase.span * 1e9:.3g} ns, {phase.points} points, "
                     f"{phase.iterations} iterations, {phase.seconds:.2f} s ({phase.load_seconds:.2f} s "
                     f"device evaluation, {per_device:.1f} us per device and iteration, "
                     f"{per_ns:.3g} ms per device and ns)")
    lines.append(f"  total {sum(phase.seconds for phase in found):.1f} s")
    return "\n".join(lines)


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    init_dir = None
    if len(args) > 1 and args[0] == "--init":
        init_dir, args = Path(args[1]), args[2:]
    if not args or any(arg.startswith("-") for arg in args):
        print("usage: python3 -m icetap.budget [--init SPICE_FOLDER] RUN_FOLDER [...]\n"
              "runs signoff run folders again with rusage around each analysis", file=sys.stderr)
        return 2
    status = 0
    for folder in map(Path, args):
        # build/signoff/NAME/spec/BENCH/POINT, whose start-up file lies in NAME/spice
        init = init_dir or folder.resolve().parents[2] / "spice"
        try:
            if not (init / ".spiceinit").is_file():
                raise BudgetError(f"no ngspice start-up file in {init}")
            count = len(devices(folder / "run.sp"))
            with tempfile.TemporaryDirectory(prefix="budget-") as scratch:
                found = phases(run(folder, init, scratch))
        except (BudgetError, StressError, OSError) as error:
            print(f"budget: {folder}: {error}", file=sys.stderr)
            status = 2
            continue
        print(table(str(folder), count, found))
    return status


if __name__ == "__main__":
    sys.exit(main())
