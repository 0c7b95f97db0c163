"""Stand-in for ngspice in the offset-shares tests.

Each --weight NAME=ROW:W adds W times row ROW of an 8-point Walsh table, indexed by the deck's
seed, for every device NAME that has no mm_ok=0. The rows have zero mean and are orthogonal,
so each group's sigma and the whole's are known exactly.
"""

import re
import sys
from pathlib import Path

BASE = -0.1
args = sys.argv[1:]
weights, fail = {}, None
while args and args[0] != "-b":
    option, value = args[0], args[1]
    args = args[2:]
    if option == "--weight":
        name, row_weight = value.split("=")
        row, weight = row_weight.split(":")
        weights[name] = (int(row), float(weight))
    elif option == "--fail":
        fail = value
deck = Path(args[1]).read_text()
seed = int(re.search(r"^\.option seed=(\d+)", deck, re.M).group(1))
text = Path("cells.spice").read_text() + deck

value = BASE
for line in text.splitlines():
    words = line.split()
    if words and words[0][:1] in "Xx" and "mm_ok=0" not in words:
        row, weight = weights.get(words[0][1:].upper(), (0, 0.0))
        if row:
            value += weight * (-1) ** bin(row & (seed - 1)).count("1")

if fail == "exit":
    sys.exit(1)
if fail == "error":
    print("Error: unknown subckt: xdut")
printed = {"garbled": "1.2.3", "nan": "nan"}.get(fail, f"{value:.12g}")
if fail != "missing":
    print(f"abs_err_hi_pct = {printed}")
if "echo loop_error_mv" in deck:
    print(f"loop_error_mv = {(value - BASE) / 7.25}")
