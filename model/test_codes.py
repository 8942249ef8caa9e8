import argparse
import functools
import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import converter  # noqa: E402

SIDES = ("P", "N")
FIFTEEN = [128, 64, 32, 16, 8, 4, 2, 1, 192, 224, 240, 248, 252, 254, 255]

# C0b never switches, so an error of its own is a gain error, which the DC fit reads.
SWITCHED = [f"C{half}" for half in converter.HALVES]

SINGLE_ERROR = 1.5      # LSB
PAIR_ERROR = 1.0        # LSB
MOVED = 0.5             # LSB; every case shifts a transition by a whole multiple of its error or not at all


class CodeError(Exception):
    pass


# SWITCHING SEQUENCE

def transition(code, errors=None):
    """Transition into a test code in LSB of differential input, with weight errors in LSB on some halves.

    The model's weights are in units of 1/128 of a side's top plate, so one unit is one LSB.
    """
    if not 1 <= code <= 255:
        raise CodeError(f"test code {code} is outside 1 to 255")
    weights = {"P": converter.UNITS.copy(), "N": converter.UNITS.copy()}
    for (side, half), error in (errors or {}).items():
        if side not in SIDES or half not in SWITCHED:
            raise CodeError(f"no switching half {side} {half}")
        weights[side][SWITCHED.index(half)] += error
    parameters = converter.Parameters(weights_p=weights["P"], weights_n=weights["N"])
    return converter.transition(parameters, code) / parameters.lsb


@functools.lru_cache(maxsize=None)
def coefficients(code):
    """Shift of a test code's transition, in LSB, per LSB of weight error of each half that it holds."""
    nominal = transition(code)
    lifted = {}
    for side, half in itertools.product(SIDES, SWITCHED):
        shift = round(transition(code, {(side, half): 1.0}) - nominal, 6)
        if shift:
            lifted[side, half] = shift
    return lifted


def check_sequence():
    wrong = [code for code in range(1, 256) if abs(transition(code) - (code - 128)) > 1e-6]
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


def shifts(case, codes):
    """Shift in LSB of each code's transition under an error case."""
    for side, half, _ in case:
        if side not in SIDES or half not in SWITCHED:
            raise CodeError(f"no switching half {side} {half}")
    return {code: sum(coefficients(code).get((side, half), 0) * error for side, half, error in case) for code in codes}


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
    print("transitions (LSB): " + " ".join(f"{transition(code):+.0f}" for code in codes), file=stream)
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
