"""Stand-in for ngspice on the second check's decks"""

# It prints a value for each meas and print line of the deck, as ngspice prints them in batch. A sweep copy passes
# from LEAST ps on for its kind and sense, node 0 of each copy is Q, odd nodes of the clock energy copies switch and
# even ones stay still, and every operating point draws 1 nW. SECOND_CHECK_FAKE=DECK:FAULT plants a fault in one
# deck: garble (a measure line that can't be read), drop (the last measure left out), fail (the first measure
# failed) or crash (an error and exit code 1).

import os
import re
import sys

LEAST = {("setup", "rise"): 100, ("setup", "fall"): 60, ("hold", "rise"): 199, ("high", "rise"): 150,
         ("high", "fall"): 199}


def sweeps(deck):
    """{copy: (kind, sense, value in ps or None for the reference)} from the comments of a sweep deck."""
    found = {}
    for match in re.finditer(r"(?m)^\* (sweep\d+_\w+): (\w+) (\w+) (reference|\S+ ps)$", deck):
        found[match[1]] = (match[2], match[3], None if match[4] == "reference" else float(match[4].split()[0]))
    return found


def value(name, vdd, copies):
    """The value of a measure, or None where it fails."""
    match = re.fullmatch(r"(before|delay|second|final)_(sweep\d+_\w+)", name)
    if match:
        kind, sense, tried = copies[match[2]]
        new = {("setup", "rise"): 1, ("setup", "fall"): 0, ("hold", "rise"): 0, ("high", "rise"): 1,
               ("high", "fall"): 0}[(kind, sense)]
        passes = tried is None or tried >= LEAST[(kind, sense)] - 1e-6
        if match[1] == "before":
            return (1 - new) * vdd
        if match[1] == "delay":
            return 1e-10 if passes else None
        if match[1] == "second":
            return None
        return (new if passes else 1 - new) * vdd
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
    copies = sweeps(deck)
    for index, measure in enumerate(names):
        found = value(measure, vdd, copies)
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
