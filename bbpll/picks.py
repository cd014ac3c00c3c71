# ------------------------------------------------------------------------------
# bbpll/picks.py    worst-case picks and bench passive checks
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path


class PickError(ValueError):
    pass


# ==============================================================================
# Worst-case picks
# ==============================================================================

def _numbers(values, what="values"):
    if values is None or isinstance(values, (str, bytes)):
        raise PickError(f"{what}: expected a list of numbers, got {values!r}")
    try:
        items = list(values)
    except TypeError:
        raise PickError(f"{what}: expected a list of numbers, got {values!r}") from None
    if not items:
        raise PickError(f"{what}: nothing to pick from")
    numbers = []
    for item in items:
        if isinstance(item, (bool, str, bytes)) or item is None:
            raise PickError(f"{what}: {item!r} is not a number")
        try:
            number = float(item)
        except (TypeError, ValueError):
            raise PickError(f"{what}: {item!r} is not a number") from None
        if not math.isfinite(number):
            raise PickError(f"{what}: {item!r} is not finite")
        numbers.append(number)
    return numbers


def smallest(values, what="values"):
    """Smallest of a non-empty list of finite numbers."""
    return min(_numbers(values, what))


def largest(values, what="values"):
    """Largest of a non-empty list of finite numbers."""
    return max(_numbers(values, what))


def largest_distance(values, centre, what="values"):
    """Largest distance of any value from centre (duty error from 0.5, for example)."""
    centre = _numbers([centre], "centre")[0]
    return max(abs(value - centre) for value in _numbers(values, what))


def spread(values, what="values"):
    """Largest minus smallest value."""
    numbers = _numbers(values, what)
    return max(numbers) - min(numbers)


def total(counts, what="counts"):
    """Sum of whole, non-negative counts (errors of several runs)."""
    numbers = _numbers(counts, what)
    for number in numbers:
        if number < 0 or number != int(number):
            raise PickError(f"{what}: {number!r} is not a whole non-negative count")
    return int(sum(numbers))


def worst(values, limit_kind, what="values"):
    """Worst value against a limit: the largest under a max, the smallest under a min."""
    if limit_kind == "max":
        return largest(values, what)
    if limit_kind == "min":
        return smallest(values, what)
    raise PickError(f"{what}: limit kind {limit_kind!r} is neither 'max' nor 'min'")


def meets(value, row):
    """True when value holds a limit row (a dict with min and/or max)."""
    value = _numbers([value], "figure")[0]
    if not isinstance(row, dict) or not ("min" in row or "max" in row):
        raise PickError(f"limit row {row!r} holds neither min nor max")
    if "min" in row and value < float(row["min"]):
        return False
    if "max" in row and value > float(row["max"]):
        return False
    return True


# ==============================================================================
# Bench passives
# ==============================================================================
# Every resistor a bench writes is {R*rscale}, every capacitor {C*cscale} and
# every wire load {0.15f*wire*cscale}, so that the corner's passive spread
# reaches the whole deck. Model files of the PDK are not read.

WIRE_LOAD = "{0.15f*wire*cscale}"
_INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.I)


def _cards(text):
    cards = []
    for raw in text.split("\n"):
        line = raw.split(";", 1)[0].rstrip()
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line.strip())
    return cards


def _value(card):
    """Value field of an R or C card, the text after its name and two nodes."""
    fields = card.split(None, 3)
    if len(fields) < 4:
        return ""
    rest = fields[3].strip()
    if rest.startswith("{"):
        end = rest.find("}")
        return rest[: end + 1].replace(" ", "") if end > 0 else rest
    return rest.split()[0]


def unscaled_passives(text, base=None, skip=("models",)):
    """Resistor and capacitor cards that do not carry the corner's scale.

    Included files are followed, except those under a folder named in skip
    (the PDK's model cards). Returns a list of (source, card) pairs.
    """
    found = []
    seen = set()

    def read(body, source, folder):
        in_control = False
        for card in _cards(body):
            lowered = card.lower()
            if lowered.startswith(".control"):
                in_control = True
                continue
            if lowered.startswith(".endc"):
                in_control = False
                continue
            if in_control:
                continue
            include = _INCLUDE.match(card)
            if include:
                path = Path(include.group(1).strip("'\""))
                if not path.is_absolute() and folder is not None:
                    path = folder / path
                if any(part in skip for part in path.parts) or path in seen:
                    continue
                seen.add(path)
                if not path.is_file():
                    found.append((str(path), "included file is missing"))
                    continue
                read(path.read_text(), str(path), path.parent)
                continue
            kind = card[0].lower()
            if kind not in "rc":
                continue
            value = _value(card)
            if kind == "r":
                good = value.startswith("{") and "*rscale" in value
            elif "wire" in value or value.startswith("{0.15f"):
                good = value == WIRE_LOAD
            else:
                good = value.startswith("{") and "*cscale" in value and "wire" not in value
            if not good:
                found.append((source, card))

    read(text, "deck", Path(base) if base else None)
    return found


def check_passives(text, base=None):
    """Raise PickError when a card of the deck or its includes is unscaled."""
    found = unscaled_passives(text, base)
    if found:
        listed = "; ".join(f"{source}: {card}" for source, card in found[:4])
        raise PickError(f"{len(found)} passive card(s) without the corner scale: {listed}")
