STRINGS = 8
DACS = 32
GAINS = 32
GAIN_MID = 16  # gin's string equals gf1's, the ratio the section had before the gain code


class CodeError(ValueError):
    pass


def bits(s, d, g=GAIN_MID, prefix=""):
    """Deck parameters str2..str0, dac4..dac0 and gain4..gain0 of the codes, each name after
    the prefix (next_ for the following section of the cascade fixture)."""
    if not (0 <= s < STRINGS and 0 <= d < DACS and 0 <= g < GAINS):
        raise CodeError(f"codes out of range: string {s}, DAC {d}, gain {g}")
    params = {f"{prefix}str{i}": (s >> i) & 1 for i in (2, 1, 0)}
    params.update({f"{prefix}dac{i}": (d >> i) & 1 for i in (4, 3, 2, 1, 0)})
    params.update({f"{prefix}gain{i}": (g >> i) & 1 for i in (4, 3, 2, 1, 0)})
    return params


def deck_params(s, d, params=None, prefix="", g=GAIN_MID):
    """Parameters of a section deck at the codes of the section named by the prefix: the
    codes, the mode pins (iref_sel 0, the iref pin, and pd and buf_off 0, the section on,
    unless params say otherwise) and any others of params."""
    params = dict(params or {})
    clash = sorted(set(params) & set(bits(0, 0, prefix=prefix)))
    if clash:
        raise CodeError(f"parameters {', '.join(clash)} are the trim's own codes")
    return {**bits(s, d, g, prefix), "iref_sel": 0, "pd": 0, "buf_off": 0, **params}


def held(codes, params=None, prefix=""):
    """deck_params at the codes of a trim result (string, dac and gain)."""
    return deck_params(codes["string"], codes["dac"], params, prefix, codes["gain"])


def mode(tracking):
    """Deck parameters of the bias source: the tracking reference or the iref pin."""
    return {"iref_sel": int(bool(tracking))}
