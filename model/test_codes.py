import argparse
import functools
import itertools
import sys

HALVES = ["C6a", "C6b", "C5a", "C5b", "C4a", "C4b", "C3a", "C3b", "C2a", "C2b", "C1a", "C1b", "C0a", "C0b"]
UNITS = {"C6": 32, "C5": 16, "C4": 8, "C3": 4, "C2": 2, "C1": 1, "C0": 1}
SIDES = ("P", "N")
FIFTEEN = [128, 64, 32, 16, 8, 4, 2, 1, 192, 224, 240, 248, 252, 254, 255]

# C0b never switches, so an error of its own is a gain error, which the DC fit reads.
SWITCHED = HALVES[:-1]

SINGLE_ERROR = 1.5      # LSB
PAIR_ERROR = 1.0        # LSB
MOVED = 0.5             # LSB; every case shifts a transition by a whole multiple of its error or not at all


class CodeError(Exception):
    pass


def nominal_weights():
    return {(side, half): UNITS[half[:2]] for side in SIDES for half in HALVES}


# SWITCHING SEQUENCE

def halves_at_vref(code):
    """Halves of each side at vref when the comparator fires for the lowest set bit of a test code.

    The bits above it are applied as decided, as the controller does in test mode.
    """
    if not 1 <= code <= 255:
        raise CodeError(f"test code {code} is outside 1 to 255")
    states = {side: {half[:2]: "M" if half == "C6a" else "L" for half in HALVES[::2]} for side in SIDES}
    extra = {side: set() for side in SIDES}
    lowest = (code & -code).bit_length() - 1

    for bit in range(7, lowest, -1):
        value = (code >> bit) & 1
        if bit == 7:
            side = "N" if value else "P"
            for capacitor, state in states[side].items():
                if capacitor != "C0":
                    states[side][capacitor] = "H" if state == "M" else "M"
            extra[side].add("C0a")
        elif bit == 6:
            side = "P" if value else "N"
            states[side]["C6"] = "M" if states[side]["C6"] == "H" else "L"
        else:
            side = "N" if value else "P"
            capacitor = f"C{bit}"
            states[side][capacitor] = "H" if states[side][capacitor] == "M" else "M"

    at_vref = {}
    for side in SIDES:
        halves = set(extra[side])
        for capacitor, state in states[side].items():
            if capacitor == "C0":
                continue
            if state in ("M", "H"):
                halves.add(capacitor + "a")
            if state == "H":
                halves.add(capacitor + "b")
        at_vref[side] = halves
    return at_vref


def coefficients(code):
    """Change of a test code's transition, in LSB, per LSB of weight error of each half.

    Weights are in units of 1/128 of a side's top-plate capacitance, so a half at vref lifts its
    top plate by its weight in LSB. Track leaves C6a at vref on both sides.
    """
    at_vref = halves_at_vref(code)
    lifted = {}
    for side, sign in (("P", -1), ("N", 1)):
        for half in HALVES:
            lift = (half in at_vref[side]) - (half == "C6a")
            if lift:
                lifted[side, half] = sign * lift
    return lifted


def transition(code, weights):
    """Differential input in LSB at which the decision of a test code changes."""
    return sum(coefficient * weights[key] for key, coefficient in coefficients(code).items())


def check_sequence():
    weights = nominal_weights()
    wrong = [code for code in range(1, 256) if transition(code, weights) != code - 128]
    if wrong:
        raise CodeError(f"the switching sequence puts the transitions of codes {wrong[:8]} off their ideal place")


# ERROR CASES

def error_cases():
    """Single-half errors of either sign, and every pair of two halves with errors of either sign.

    A pair of one half light and another of the same side heavy is the compensating case.
    """
    halves = [(side, half) for side in SIDES for half in SWITCHED]
    cases = [((side, half, sign * SINGLE_ERROR),) for side, half in halves for sign in (1, -1)]
    for first, second in itertools.combinations(halves, 2):
        for first_sign, second_sign in itertools.product((-1, 1), repeat=2):
            cases.append(((*first, first_sign * PAIR_ERROR), (*second, second_sign * PAIR_ERROR)))
    return cases


def compensating(case):
    return len(case) == 2 and case[0][0] == case[1][0] and case[0][2] == -case[1][2]


def case_name(case):
    return " with ".join(f"{side} {half} {error:+g}" for side, half, error in case)


@functools.lru_cache(maxsize=None)
def cached_coefficients(code):
    return coefficients(code)


def shifts(case, codes):
    """Shift in LSB of each code's transition under an error case."""
    for side, half, _ in case:
        if side not in SIDES or half not in HALVES:
            raise CodeError(f"no half {side} {half}")
    return {code: sum(cached_coefficients(code).get((side, half), 0) * error for side, half, error in case)
            for code in codes}


def seen_by(case, codes):
    return [code for code, shift in shifts(case, codes).items() if abs(shift) >= MOVED]


def unseen(codes, cases=None):
    return [case for case in (error_cases() if cases is None else cases) if not seen_by(case, codes)]


# SELECTION

def choose(start=FIFTEEN, cases=None):
    """Codes added to start until every case moves a tested transition.

    Each round adds the code that moves a transition of the most cases still unseen (the highest code
    on a tie), then every added code that the others make redundant is dropped, latest first.
    """
    cases = error_cases() if cases is None else cases
    moved_by = {code: {index for index, case in enumerate(cases) if seen_by(case, [code])} for code in range(1, 256)}
    seen = set().union(*(moved_by[code] for code in start))
    added = []
    while len(seen) < len(cases):
        best = max((code for code in range(255, 0, -1) if code not in start and code not in added),
                   key=lambda code: len(moved_by[code] - seen))
        if not moved_by[best] - seen:
            break
        added.append(best)
        seen |= moved_by[best]

    for code in reversed(list(added)):
        rest = set(start) | (set(added) - {code})
        if set().union(*(moved_by[other] for other in rest)) >= seen:
            added.remove(code)
    return added


def parse_codes(text):
    codes = []
    for word in text.replace(",", " ").split():
        try:
            code = int(word)
        except ValueError:
            raise CodeError(f"'{word}' is not a code") from None
        if not 1 <= code <= 255:
            raise CodeError(f"test code {code} is outside 1 to 255")
        codes.append(code)
    if not codes:
        raise CodeError("no test code given")
    return codes


def production_codes():
    check_sequence()
    added = choose()
    return FIFTEEN + added, added


# REPORT

def kind(case):
    if len(case) == 1:
        return "single"
    return "compensating" if compensating(case) else "other pair"


def report(codes, stream=None):
    stream = stream or sys.stdout
    cases = error_cases()
    missed = unseen(codes, cases)
    print(f"codes: {' '.join(map(str, codes))}", file=stream)
    print("transitions (LSB): " + " ".join(f"{transition(code, nominal_weights()):+d}" for code in codes), file=stream)
    for name, about in (("single", f"{SINGLE_ERROR:g} LSB on one half"),
                        ("compensating", f"{PAIR_ERROR:g} LSB light on one half, heavy on another of the same side"),
                        ("other pair", f"{PAIR_ERROR:g} LSB on each of two halves, any other signs and sides")):
        count = sum(kind(case) == name for case in cases)
        lost = sum(kind(case) == name for case in missed)
        print(f"{name} errors ({about}): {count}, unseen {lost}", file=stream)
    print("unseen: " + ("none" if not missed else str(len(missed))), file=stream)
    for case in missed:
        print(f"  {case_name(case)}", file=stream)
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(description="production test codes of the WICA channel")
    parser.add_argument("--codes", help="judge this set (comma or space separated) instead of choosing one")
    arguments = parser.parse_args(argv)
    check_sequence()
    if arguments.codes is None:
        codes, added = production_codes()
        print(f"added: {' '.join(map(str, added))}")
    else:
        codes = parse_codes(arguments.codes)
    report(codes)


if __name__ == "__main__":
    try:
        main()
    except CodeError as error:
        sys.exit(f"test_codes: {error}")
