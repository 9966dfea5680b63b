# ------------------------------------------------------------------------------
# pushing.py: oscillator frequency change per volt of supply
# ------------------------------------------------------------------------------

from paprika.drift import DriftError, real_number, worst_signed

SUPPLIES = (1.14, 1.26)
BANDS    = (0, 7)


class PushingError(ValueError):
    pass


def _number(value, what):
    try:
        return real_number(value, what)
    except DriftError as error:
        raise PushingError(str(error)) from None


def per_volt(frequencies, supplies=SUPPLIES):
    """Change of frequency from the low supply to the high one of SUPPLIES,
    per volt of supply, with its sign. FREQUENCIES is a dict of supply (V)
    to frequency (Hz)."""
    if not isinstance(frequencies, dict):
        raise PushingError(f"frequencies are {frequencies!r}, not a table by supply")
    low, high = (_number(vdd, "supply") for vdd in supplies)
    if high <= low:
        raise PushingError(f"supply {high:g} V is not above {low:g} V")
    missing = [vdd for vdd in supplies if vdd not in frequencies]
    if missing:
        raise PushingError(f"no frequency at {', '.join(f'{vdd:g} V' for vdd in missing)}")
    values = [_number(frequencies[vdd], f"frequency at {vdd:g} V") for vdd in supplies]
    if min(values) <= 0:
        raise PushingError(f"frequencies {values} are not all positive")
    return (values[1] - values[0]) / (high - low)


def slopes(table, bands=BANDS, supplies=SUPPLIES):
    """Per-volt change of each of BANDS in TABLE, a dict of band to a dict of
    supply (V) to frequency (Hz)."""
    if not isinstance(table, dict):
        raise PushingError(f"table is {table!r}, not a dict by band")
    missing = [band for band in bands if band not in table]
    if missing:
        raise PushingError(f"no runs of band {', '.join(str(band) for band in missing)}")
    return {band: per_volt(table[band], supplies) for band in bands}


def worst(cases):
    """(band, value) of the largest magnitude in CASES, a dict of band to
    per-volt change, with its sign. The lower band wins a tie."""
    if not isinstance(cases, dict) or not cases:
        raise PushingError("no bands")
    try:
        return worst_signed(dict(sorted(cases.items())))
    except DriftError as error:
        raise PushingError(str(error)) from None
