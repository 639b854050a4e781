import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = {"vdd": 1.2, "vcc": 2.5, "vanode": 3.3}
LV_MOS_LIMIT = 1.32
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def corner_lines(header_text):
    """The corner's model, temperature and seed lines, without its supply parameters, since the block
    decks name supply nets vdd and vcc and ngspice would put the parameters in their place."""
    return [line for line in header_text.splitlines() if not re.match(r"\s*\.param\b", line, re.I)]


def shift_level(text, supplies):
    """A level of a bench source moved with the supplies: the typical supplies become the corner's,
    and levels within 0.5 V below vcc, which the decks hang from vcc, move with it."""
    value = float(text)
    for name, typical in TYPICAL.items():
        if abs(value - typical) < 1e-9:
            return f"{supplies[name]:.6g}"
    if TYPICAL["vcc"] - 0.5 <= value < TYPICAL["vcc"]:
        return f"{value + supplies['vcc'] - TYPICAL['vcc']:.6g}"
    return text


def shift_line(line, supplies):
    """A source or parameter line with its plain numbers moved by shift_level; expressions in braces
    or quotes are left alone, since a divisor of 2 there is no level."""
    pieces = re.split(r"(\{[^}]*\}|'[^']*')", line)
    for index in range(0, len(pieces), 2):
        pieces[index] = re.sub(rf"(?<![\w.]){NUMBER}(?![\w.])", lambda match: shift_level(match.group(0), supplies),
                               pieces[index])
    return "".join(pieces)


def corner_deck(deck_text, header_text, supplies, cells):
    """A block deck at another corner: its own model and temperature lines replaced by the corner's,
    its leaf netlists by the cells file, other paths made absolute, and the levels of its voltage
    sources and parameters moved with the supplies, continuation lines included."""
    lines = deck_text.splitlines()
    out = [lines[0]] + corner_lines(header_text) + [f".include {cells}"]
    shifting = False
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word in (".lib", ".temp"):
            continue
        if not word.startswith("+"):
            shifting = word.startswith("v") or word == ".param"
        if word == ".include":
            path = line.split(None, 1)[1].strip().strip('"')
            if path.startswith("build/netlist/"):
                continue
            line = f".include {path if Path(path).is_absolute() else ROOT / path}"
        elif shifting:
            line = shift_line(line, supplies)
        out.append(line)
    return "\n".join(out) + "\n"


def figures(log_text):
    """name = value pairs that a deck printed, and the names of its measures that failed."""
    found, failed = {}, []
    for line in log_text.splitlines():
        match = re.match(rf"\s*([a-z_][a-z_0-9]*)\s*=\s*({NUMBER})(\s|$)", line, re.I)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
        failure = (re.match(r"\s*\.meas\w*\s+\w+\s+([a-z_][a-z_0-9]*)\b.*failed!", line, re.I)
                   or re.match(r"\s*([a-z_][a-z_0-9]*)\s*=\s*failed", line, re.I))
        if failure and failure.group(1).lower() not in failed:
            failed.append(failure.group(1).lower())
    return found, failed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python3 -m suilo.crossed benches/blocks/DECK.sp")
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_VANODE") if not os.environ.get(name)]
    if missing:
        sys.exit(f"crossed: {', '.join(missing)} not set")
    source = ROOT / argv[0]
    folder = Path(os.environ["SIGNOFF_DIR"])
    supplies = {"vdd": float(os.environ["SIGNOFF_VDD"]), "vcc": float(os.environ["SIGNOFF_VCC"]),
                "vanode": float(os.environ["SIGNOFF_VANODE"])}
    deck = folder / source.name
    deck.write_text(corner_deck(source.read_text(), Path(os.environ["SIGNOFF_HEADER"]).read_text(), supplies,
                                os.environ["SIGNOFF_NETLIST"]))
    log = folder / (source.stem + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    # a measure that finds no value is a missed figure of the block, not a failed run
    if done.returncode or re.search(r"(?im)^\s*(error(?!: measure)|fatal)\b|simulation\(s\) aborted|timestep too small", text):
        sys.exit(f"crossed: ngspice failed on {source.name} (exit {done.returncode}); see {log}")
    found, failed = figures(text)
    if not found:
        sys.exit(f"crossed: {source.name} printed no figure; see {log}")
    # the lv mos limit against both rails, where a deck prints its highest and lowest node
    if "stress_high_v" in found and "stress_low_v" in found:
        found["stress_margin_v"] = LV_MOS_LIMIT - max(found["stress_high_v"], supplies["vdd"] - found["stress_low_v"])
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for name in failed:
        print(f"measure {name} failed")


if __name__ == "__main__":
    main()
