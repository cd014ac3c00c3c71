# ------------------------------------------------------------------------------
# bbpll/band_model.py    DCO band model of the logic, in its fixed point
# ------------------------------------------------------------------------------
# The logic steps bands in lock by a model of the DCO: ln f(band, x) =
# g(band) + shape(band, x) / kappa, with shape the fine characteristic at tt
# and kappa learned from the codes that reach one frequency on two adjacent
# bands. The functions below mirror the arithmetic of
# logic/rtl/bbpll_band_model.sv bit for bit, and make the tables that
# logic/dco_tables.py writes into logic/rtl/bbpll_dco_tables.sv.
import math
import re

WORD_MAX = 1023          # quarter fine codes
KNOT_SHIFT = 6           # 16 fine codes a shape segment
KNOTS = 17
SHAPE_UNIT = 1 << 16     # shape and ratios in 2^-16 neper
KAPPA_ONE = 1 << 10
KAPPA_MIN = KAPPA_ONE // 2
KAPPA_MAX = 2 * KAPPA_ONE - 1
QUOTIENT_LIMIT = 1 << 12
REFERENCE_BAND = 16
REFERENCE_WORD = 512     # fine code 128
MODULI = range(12, 27)

# Moves of a map
BAND_UP, BAND_DOWN, MODULUS_UP, MODULUS_DOWN = range(4)


class BandModelError(ValueError):
    pass


# ==============================================================================
# Transistor DCO table
# ==============================================================================

_ROW = re.compile(r"^\s+(\d+): begin row\[0\] = ([\d.]+); row\[1\] = ([\d.]+); row\[2\] = ([\d.]+); end\s*$")
_CORNER = re.compile(r"^\s+(\d): case \(band_code\)\s*$")


def read_dco_table(text):
    """Rows (GHz at fine 0, 128 and 255) of every band, by corner index, from dco_table.svh."""
    tables, corner = {}, None
    for line in text.splitlines():
        header, row = _CORNER.match(line), _ROW.match(line)
        if header:
            corner = int(header.group(1))
            tables[corner] = []
        elif row:
            if corner is None or int(row.group(1)) != len(tables[corner]):
                raise BandModelError(f"band row out of order: {line.strip()!r}")
            tables[corner].append(tuple(float(row.group(index)) for index in (2, 3, 4)))
    if not tables or any(len(rows) != 32 for rows in tables.values()):
        raise BandModelError("DCO table needs 32 bands at every corner")
    return tables


def frequency(rows, band, code):
    """Quadratic through fine codes 0, 128 and 255 of the band, as the testbench's DCO."""
    f0, f1, f2 = rows[band]
    x = float(code)
    return (f0 * (x - 128.0) * (x - 255.0) / (128.0 * 255.0) - f1 * x * (x - 255.0) / (128.0 * 127.0)
            + f2 * x * (x - 128.0) / (255.0 * 127.0))


def code_at(rows, band, target):
    """Fine code (real) of the band at the target frequency, None outside 0..255."""
    if not 0 <= band < len(rows):
        return None
    if not frequency(rows, band, 0.0) <= target <= frequency(rows, band, 255.0):
        return None
    low, high = 0.0, 255.0
    for _ in range(60):
        middle = (low + high) / 2.0
        if frequency(rows, band, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2.0


# ==============================================================================
# Tables
# ==============================================================================

def make_tables(rows):
    """Fixed-point tables of the band model from the tt rows.

    The shape at each knot (every 16 fine codes) is fitted as base + band *
    slope over the 32 bands, by least squares. The band ratio is taken at
    fine code 128.
    """
    if len(rows) != 32:
        raise BandModelError("the band model needs 32 bands")
    bands = range(32)
    base, slope = [], []
    for knot in range(KNOTS):
        code = 16.0 * knot
        values = [math.log(frequency(rows, band, code) / frequency(rows, band, 0.0)) * SHAPE_UNIT for band in bands]
        mean_band = sum(bands) / 32.0
        mean_value = sum(values) / 32.0
        gain = (sum((band - mean_band) * (value - mean_value) for band, value in zip(bands, values))
                / sum((band - mean_band) ** 2 for band in bands))
        base.append(round(mean_value - gain * mean_band))
        slope.append(round(gain))
    ratio = [round(math.log(rows[band + 1][1] / rows[band][1]) * SHAPE_UNIT) for band in range(31)]
    modulus = {n: round(math.log((n + 1) / n) * SHAPE_UNIT) for n in MODULI}
    tables = dict(base=base, slope=slope, ratio=ratio, modulus=modulus)
    tables["step_reset"] = reference_step(tables, KAPPA_ONE)
    return tables


# ==============================================================================
# Arithmetic of the logic
# ==============================================================================

def shape(tables, band, word):
    """shape(band, word) in 2^-16 neper, word in quarter codes."""
    if not (0 <= band < 32 and 0 <= word <= WORD_MAX):
        raise BandModelError(f"shape outside the table: band {band}, word {word}")
    index, fraction = word >> KNOT_SHIFT, word & ((1 << KNOT_SHIFT) - 1)
    low = tables["base"][index] + band * tables["slope"][index]
    high = tables["base"][index + 1] + band * tables["slope"][index + 1]
    return low + (((high - low) * fraction) >> KNOT_SHIFT)


def offset(tables, kappa, move, band, modulus):
    """Shape offset of a move: kappa times the band or modulus ratio."""
    if move in (BAND_UP, BAND_DOWN):
        pair = band if move == BAND_UP else band - 1
        if not 0 <= pair < 31:
            raise BandModelError(f"no band beyond band {band}")
        ratio = tables["ratio"][pair]
    else:
        n = modulus if move == MODULUS_UP else modulus - 1
        if n not in tables["modulus"]:
            raise BandModelError(f"no modulus ratio for N = {modulus}")
        ratio = tables["modulus"][n]
    return (kappa * ratio) >> 10


def map_word(tables, kappa, band, word, move, modulus=20):
    """(band, word, beyond) after a move from (band, word) at one frequency.

    A band move holds the frequency; a modulus move holds the code's band and
    goes to the frequency of the next or the previous modulus. beyond is set
    when the target lies outside the fine range of the band reached, and the
    word is then held at that end.
    """
    target = shape(tables, band, word)
    shift = offset(tables, kappa, move, band, modulus)
    if move == BAND_UP:
        band, target = band + 1, target - shift
    elif move == BAND_DOWN:
        band, target = band - 1, target + shift
    elif move == MODULUS_UP:
        target = target + shift
    else:
        target = target - shift
    found = 0
    for bit in reversed(range(10)):
        trial = found | (1 << bit)
        if shape(tables, band, trial) <= target:
            found = trial
    beyond = target < 0 or target > shape(tables, band, WORD_MAX)
    return band, found, beyond


def scale(difference, ratio):
    """kappa = difference * 1024 // ratio in range, else None, as the logic's long division."""
    if difference <= 0 or (difference >> 2) >= ratio:
        return None
    kappa = (difference << 10) // ratio
    return kappa if KAPPA_MIN <= kappa <= KAPPA_MAX else None


def learn(tables, band_low, word_low, word_high):
    """kappa from words that reach one frequency on band_low and band_low + 1, None when out of range."""
    if not 0 <= band_low < 31:
        raise BandModelError(f"no band pair at band {band_low}")
    difference = shape(tables, band_low, word_low) - shape(tables, band_low + 1, word_high)
    return scale(difference, tables["ratio"][band_low])


def learn_modulus(tables, band, word_low, word_high, modulus_low):
    """kappa from the words of one band at modulus_low and modulus_low + 1, None when out of range."""
    if modulus_low not in tables["modulus"]:
        raise BandModelError(f"no modulus ratio for N = {modulus_low}")
    difference = shape(tables, band, word_high) - shape(tables, band, word_low)
    return scale(difference, tables["modulus"][modulus_low])


def reference_step(tables, kappa):
    """Band step in fine codes from code 128 of band 16 to band 17 (SEQ.band_step)."""
    _, word, _ = map_word(tables, kappa, REFERENCE_BAND, REFERENCE_WORD, BAND_UP)
    return (REFERENCE_WORD - word + 2) >> 2


def kappa_from_step(tables, step):
    """kappa of a band step written to SEQ, None when it is out of range."""
    if not 1 <= step <= 128:
        return None
    return learn(tables, REFERENCE_BAND, REFERENCE_WORD, REFERENCE_WORD - 4 * step)
