# ============================================================================
# op_grid.py   operating points of a sparam run over codes and temperatures
# ============================================================================
# Diagnostic, not part of the test suite. Writes one op-only deck for each
# code and temperature from the run.sp and cells.spice that signoff sim left
# in a sparam run folder, with the extracted core's shorted dummies kept or
# dropped, then runs them and counts the operating points that failed.
#
#   python3 tests/cases/convergence/op_grid.py RUN_FOLDER OUT [--drop-dummies]
#       [--temps -40,-10,27,55,85] [--jobs 4]
#
# The run folder's .spiceinit (signoff sim writes it under spice/) must be
# copied into OUT first, because ngspice reads it from the working folder.
import argparse
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

DUMMY = "vss vss vss vss npn13g2"
ROOT = Path(__file__).resolve().parents[3]


def write_decks(run, out, temps, drop):
    head = (run / "run.sp").read_text()
    head = head[:head.index(".control")]

    # a CI run includes the coils from its own copy of the project
    head = re.sub(r'"[^"]*/spice/coil\.spice"', f'"{ROOT}/spice/coil.spice"', head)
    cells = (run / "cells.spice").read_text()
    if drop:
        cells = "\n".join(line for line in cells.split("\n") if DUMMY not in line)
    (out / "cells.spice").write_text(cells)
    decks = []
    for temp in temps:
        text = re.sub(r"^\.temp .*$", f".temp {temp}", head, flags=re.M)
        for code in range(8):
            deck = out / f"t{temp}_code{code}.sp"
            deck.write_text(text + f"""
.control
let logic = @vdl[dc]
alter vc0 dc = logic*({code} - 2*floor({code}/2))
alter vc1 dc = logic*(floor({code}/2) - 2*floor({code}/4))
alter vc2 dc = logic*floor({code}/4)
op
print v(xdut.xrf.xcore.vtail1)
.endc
.end
""")
            decks.append(deck)
    return decks


def solved(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                       stderr=subprocess.STDOUT, timeout=1800, check=False)
    return any(line.startswith("v(xdut") for line in log.read_text().splitlines())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--drop-dummies", action="store_true")
    parser.add_argument("--temps", default="-40,-10,27,55,85")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    temps = [int(t) for t in args.temps.split(",")]
    decks = write_decks(args.run, args.out, temps, args.drop_dummies)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(solved, decks))
    failed = [deck.name for deck, ok in zip(decks, results) if not ok]
    print(f"{len(failed)} of {len(decks)} operating points failed: {' '.join(failed)}")


if __name__ == "__main__":
    main()
