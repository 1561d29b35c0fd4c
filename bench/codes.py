"""Edge error of the 20 MHz and 2.5 MHz modes at each code that bench/codes.sp forced, and the ideal codes."""

import os
import sys
from pathlib import Path

from ottgmc import data, post, response, trim

MODES = {"20m": (0, 20e6), "2m5": (3, 2.5e6)}
CODES = (0, 6, 12, 18, 24, 31)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # every response read before anything is printed
    errors = {}
    for tag, (mode, target) in MODES.items():
        for code in CODES:
            curve = data.read_columns(folder / f"ac_mode_{mode}_code_{code}", 2, post.MIN_AC_ROWS)
            edge = response.edge(curve[:, 0], curve[:, 1], target)
            errors[tag, code] = response.edge_error_pct(edge, target)

    # ideal codes
    ideal = {}
    notes = []
    for tag, (mode, target) in MODES.items():
        try:
            ideal[tag] = trim.ideal_code(CODES, [errors[tag, code] for code in CODES])
        except trim.OutsideBank as outside:
            notes.append(f"note: ideal code of mode {mode} ({target / 1e6:g} MHz) lies {outside}")

    for (tag, code), error in errors.items():
        print(f"edge_err_{tag}_c{code}_pct = {error:.6g}")
    for tag, code in ideal.items():
        print(f"ideal_code_{tag} = {code:.6g}")
    if len(ideal) == len(MODES):
        print(f"split_codes = {ideal['20m'] - ideal['2m5']:.6g}")
    for note in notes:
        print(note, file=sys.stderr)


if __name__ == "__main__":
    post.run_script(main)
