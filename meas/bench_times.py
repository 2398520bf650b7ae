# ------------------------------------------------------------
# bench_times.py : CPU and simulated time of each ngspice run
# ------------------------------------------------------------
import ast
import operator
import re
import sys
from pathlib import Path

# "rusage time" prints the analysis's elapsed time, not its CPU time; the
# command benches append the CPU time that the run's ngspice process used
ELAPSED_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)
CPU_LINE = re.compile(r"^CPU time of the run \(seconds\) = (\S+)\s*$", re.M)
POINTS_LINE = re.compile(r"^Transient timepoints = (\S+)\s*$", re.M)

WORD = re.compile(r"\{[^}]*\}|'[^']*'|\S+")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")
TOKEN = re.compile(r"(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<scale>meg|[fpnumkgt])?[a-z]*"
                   r"|(?P<name>[a-z_]\w*)", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
             ast.UAdd: operator.pos}


class Unreadable(SystemExit):
    def __init__(self, text):
        super().__init__(f"bench_times: {text}")


# ---- deck ----

def parameters(text):
    """The deck's .param values as text, the last definition of each name kept."""
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in ASSIGNMENT.findall(line[len(".param"):]):
                found[name.lower()] = value.strip("{}'")
    return found


def evaluate(text, params, deck, seen=()):
    """A SPICE number or brace expression in seconds, parameters resolved."""
    def replace(match):
        if match.group("number"):
            scale = SCALE.get((match.group("scale") or "").lower(), 1.0)
            return repr(float(match.group("number")) * scale)
        name = match.group("name").lower()
        if name not in params or name in seen:
            raise Unreadable(f"cannot resolve {name} in {text!r} of {deck}")
        return repr(evaluate(params[name], params, deck, (*seen, name)))

    source = TOKEN.sub(replace, text.strip("{}'"))

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise Unreadable(f"cannot evaluate {text!r} of {deck}")

    try:
        return float(walk(ast.parse(source, mode="eval")))
    except SyntaxError:
        raise Unreadable(f"cannot evaluate {text!r} of {deck}") from None


def simulated_seconds(deck):
    """Sum of the transients' stop times, each tran command and each run of the .tran card counted."""
    text = Path(deck).read_text(errors="replace")
    params = parameters(text)
    card, runs, total, transients, loops, control, controlled = None, 0, 0.0, 0, [], False, False
    for line in text.splitlines():
        words = WORD.findall(line)
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        count = 1
        for times in loops:
            count *= times
        if key == ".control":
            control = controlled = True
        elif key == ".endc":
            control = False
        elif not control:
            if key == ".tran":
                card = evaluate(words[2], params, deck)
        elif key == "repeat":
            if len(words) < 2 or not re.fullmatch(r"\d+", words[1]):
                raise Unreadable(f"cannot count the loop {line.strip()!r} of {deck}")
            loops.append(int(words[1]))
        elif key == "foreach":
            loops.append(len(words) - 2)
        elif key in ("while", "dowhile"):
            raise Unreadable(f"cannot count the loop {line.strip()!r} of {deck}")
        elif key == "if":
            loops.append(1)
        elif key == "end":
            if not loops:
                raise Unreadable(f"an end with no loop in {deck}")
            loops.pop()
        elif key == "run":
            runs += count
        elif key == "tran":
            total += count * evaluate(words[2], params, deck)
            transients += count

    # without a .control section, ngspice -b runs the card once
    if card is not None:
        runs = runs if controlled else 1
        total += runs * card
        transients += runs
    return total if transients else None


# ---- log ----

def last_number(log, pattern, what):
    """The last value that the log prints on a line of pattern, or None."""
    found = pattern.findall(Path(log).read_text(errors="replace"))
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError:
        raise Unreadable(f"cannot read the {what} {found[-1]!r} in {log}") from None


def elapsed_seconds(log):
    """Elapsed analysis time of one ngspice run."""
    value = last_number(log, ELAPSED_LINE, "analysis time")
    if value is None:
        raise Unreadable(f"{log} has no line 'Total analysis time (seconds) = ...'; the run "
                         "did not finish or its deck does not call rusage")
    return value


def cpu_seconds(log):
    """CPU time of the run's ngspice process, where its runner wrote it, else None."""
    return last_number(log, CPU_LINE, "CPU time")


def time_points(log):
    found = POINTS_LINE.findall(Path(log).read_text(errors="replace"))
    return int(float(found[-1])) if found else None


# ---- out folder ----

def runs(out):
    """(bench label, corner, run name, log, deck) of every ngspice run under out."""
    out = Path(out)
    if not out.is_dir():
        raise Unreadable(f"no folder {out}")
    found = []
    for log in sorted(out.rglob("*.log")):
        deck = log.with_suffix(".sp")
        folder = log.parent
        if not deck.is_file() or folder.parent.parent.name != "spec":
            continue
        above = folder.parent.parent.parent.relative_to(out)
        label = folder.parent.name if above == Path() else f"{above.as_posix()}/{folder.parent.name}"
        found.append((label, folder.name, log.stem, log, deck))
    if not found:
        raise Unreadable(f"no ngspice run (NAME.log beside NAME.sp in spec/BENCH/CORNER) under {out}")
    return found


def table(out, benches=()):
    found = [run for run in runs(out) if not benches or run[0].rpartition("/")[2] in benches]
    if missing := sorted(set(benches) - {run[0].rpartition("/")[2] for run in found}):
        raise Unreadable(f"no ngspice run of {', '.join(missing)} under {out}")
    rows = [(label, corner, name, cpu_seconds(log), elapsed_seconds(log), simulated_seconds(deck),
             time_points(log)) for label, corner, name, log, deck in found]
    lines = ["| Bench | Corner | Run | CPU (s) | Elapsed (s) | Simulated (ns) | Time points |",
             "|---|---|---|---:|---:|---:|---:|"]
    for label, corner, name, cpu, elapsed, simulated, points in rows:
        span = "-" if simulated is None else f"{simulated * 1e9:.1f}"
        lines.append(f"| {label} | {corner} | {name} | {'-' if cpu is None else f'{cpu:.1f}'} | "
                     f"{elapsed:.1f} | {span} | {'-' if points is None else points} |")

    totals = {}
    for label, corner, _, cpu, elapsed, simulated, _ in rows:
        entry = totals.setdefault((label, corner), [0, 0.0, 0.0, 0.0, True])
        entry[0] += 1
        entry[1] += cpu or 0.0
        entry[4] = entry[4] and cpu is not None
        entry[2] += elapsed
        entry[3] += simulated or 0.0
    lines += ["", "| Bench | Corner | Runs | CPU (s) | Elapsed (s) | Simulated (ns) |",
              "|---|---|---:|---:|---:|---:|"]
    for (label, corner), (count, cpu, elapsed, simulated, known) in totals.items():
        lines.append(f"| {label} | {corner} | {count} | {f'{cpu:.1f}' if known else '-'} | "
                     f"{elapsed:.1f} | {simulated * 1e9:.1f} |")
    return lines


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: python -m meas.bench_times OUT_FOLDER [BENCH ...]")
    print("\n".join(table(sys.argv[1], sys.argv[2:])))


if __name__ == "__main__":
    main()
