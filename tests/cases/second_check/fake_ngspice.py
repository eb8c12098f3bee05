"""Stand-in for ngspice on the second check's decks"""

# It prints a value for each meas and print line of the deck, as ngspice prints them in batch. The D edge of a setup
# copy passes from RISE_SETUP or FALL_SETUP ps on, node 0 of each copy is Q, odd nodes of the clock energy copies
# switch and even ones stay still, and every operating point draws 1 nW. SECOND_CHECK_FAKE=DECK:FAULT plants a fault
# in one deck: garble (a measure line that can't be read), drop (the last measure left out), fail (the first measure
# failed) or crash (an error and exit code 1).

import os
import re
import sys

RISE_SETUP = 100
FALL_SETUP = 60


def setups(deck):
    """{copy: setup in ps} from the comments of a setup deck."""
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^\* (\w+): D \w+ (\S+) ps before CLK", deck)}


def value(name, vdd, setup):
    """The value of a measure, or None where it fails."""
    match = re.fullmatch(r"(delay|before|high|final)_(rise|fall)_(reference|\d+)", name)
    if match:
        kind, sense = match[1], match[2]
        old, new = (0, 1) if sense == "rise" else (1, 0)
        least = RISE_SETUP if sense == "rise" else FALL_SETUP
        passes = setup[f"{sense}_{match[3]}"] >= least - 1e-6
        if kind == "delay":
            return 1e-10 if passes else None
        if kind == "before":
            return old * vdd
        return (new if passes else old) * vdd
    match = re.fullmatch(r"energy_(\d)_node(\d+)_(\d+)", name)
    if match:
        level, node, sample = (int(group) for group in match.groups())
        if node == 0:
            return level * vdd
        return vdd * (sample % 2) if node % 2 else 0.4 * vdd
    match = re.fullmatch(r"state_\d\d(\d)_node(\d+)_0", name)
    if match:
        return int(match[1]) * vdd if match[2] == "0" else 0.5 * vdd
    if re.fullmatch(r"power_state_\d{3}", name):
        return 1e-9
    match = re.fullmatch(r"qop_state_\d\d(\d)", name)
    if match:
        return int(match[1]) * vdd
    raise SystemExit(f"fake ngspice: no value for {name}")


def main():
    path = sys.argv[-1]
    deck = open(path).read()
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", deck)[1])
    name = path.removesuffix(".sp")
    planted, _, fault = os.environ.get("SECOND_CHECK_FAKE", "").partition(":")
    fault = fault if planted == name else ""

    # Print each measure
    names = re.findall(r"(?m)^(?:meas tran|print) (\w+)", deck)
    if fault == "drop":
        names = names[:-1]
    setup = setups(deck)
    for index, measure in enumerate(names):
        found = value(measure, vdd, setup)
        if found is None or (fault == "fail" and index == 0):
            print(f" meas tran {measure} find v(q) at=1n failed!")
        elif fault == "garble" and index == 0:
            print(f"{measure:<20}= 1.2.3e-10 targ=")
        else:
            print(f"{measure:<20}=  {found:e}")
    if fault == "crash":
        print("Error: no such vector v(q)")
        sys.exit(1)


main()
