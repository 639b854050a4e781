import re
import subprocess
import sys
from pathlib import Path

from .netlist import logical_lines

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"


def expected_figures(text):
    """Names that a deck prints: its .meas results, echoed figures and printed vectors."""
    names = []
    for line in logical_lines(text):
        words = line.split()
        if words[0] in (".meas", ".measure") and len(words) > 2:
            names.append(words[2])
        elif words[0] == "echo" and "=" in line:
            names.append(line.split(None, 1)[1].strip("\"' ").split("=")[0].strip())
        elif words[0] == "print" and len(words) == 2:
            names.append(words[1])
    return names


def printed_figures(text):
    """Figures that a log holds as name = number."""
    found = {}
    for line in text.lower().splitlines():
        match = re.match(rf"^\s*([a-z_][\w.]*)\s*=\s*({NUMBER})(\s|$)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def problems(deck_text, log_text, status):
    """What is wrong with one deck's run: a non-zero exit, an error, a failed or missing figure."""
    found = []
    if status:
        found.append(f"ngspice exit {status}")
    for line in log_text.splitlines():
        if re.search(r"(?i)^\s*error\b|failed", line):
            found.append(line.strip())
    printed = printed_figures(log_text)
    found += [f"{name} not printed" for name in expected_figures(deck_text) if name not in printed]
    if not printed:
        found.append("no figure printed")
    return found


def main(decks, logs="build/blocks"):
    Path(logs).mkdir(parents=True, exist_ok=True)
    failed = []
    for deck in map(Path, decks):
        log = Path(logs) / f"{deck.stem}.log"
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT).returncode
        text = log.read_text(errors="replace")
        for name, value in printed_figures(text).items():
            print(f"{deck.stem}: {name} = {value:.6g}")
        for problem in problems(deck.read_text(), text, status):
            print(f"{deck.stem}: {problem}")
            failed.append(deck.stem)
    if failed:
        sys.exit(f"blocks failed: {' '.join(sorted(set(failed)))}")


if __name__ == "__main__":
    main(sys.argv[1:])
