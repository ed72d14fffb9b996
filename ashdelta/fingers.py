# ----------------------------------------------------------------------------
# fingers.py  merge Magic's finger devices back into multi-finger MOS
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class FingerError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise FingerError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def merge(lines):
    """Extraction lines with every set of parallel fingers written as one device.

    Fingers are parallel when they share model, length, gate, bulk and the
    pair of drain and source nets in either order. Widths and junction
    areas and perimeters add up, and ng counts the fingers.
    """
    groups, order, others = {}, [], []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5] in MOS:
            drain, gate, source, bulk, model = words[1:6]
            parameters = dict(word.split("=", 1) for word in words[6:])
            for name in (*SUMMED, "l"):
                if name not in parameters:
                    raise FingerError(f"no {name} on: {line}")
            key = (model, parameters["l"], gate, bulk, frozenset((drain, source)))
            if key not in groups:
                groups[key] = {"name": words[0], "nets": (drain, gate, source, bulk), "count": 0,
                               "sums": dict.fromkeys(SUMMED, 0.0), "rest": parameters}
                order.append(key)
            group = groups[key]
            group["count"] += 1
            for name in SUMMED:
                group["sums"][name] += number(parameters[name])
        else:
            others.append(line)
    if not others or not others[-1].lower().startswith(".ends"):
        raise FingerError("the extraction does not end with .ends")
    merged = []
    for key in order:
        group = groups[key]
        sums = group["sums"]
        extra = " ".join(f"{name}={value}" for name, value in group["rest"].items()
                         if name not in (*SUMMED, "l", "ng"))
        merged.append(f"{group['name']} {' '.join(group['nets'])} {key[0]} "
                      f"w={sums['w']:.6g} l={key[1]} ng={group['count']} "
                      f"ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g} {extra}".rstrip())
    return others[:-1] + merged + others[-1:]


def main():
    if len(sys.argv) != 3:
        print("usage: python3 -m ashdelta.fingers EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        lines = Path(sys.argv[1]).read_text().splitlines()
        result = merge(lines)
    except (OSError, FingerError) as error:
        print(f"error: fingers: {error}", file=sys.stderr)
        return 1
    Path(sys.argv[2]).write_text(f"* {Path(sys.argv[1]).name} with its fingers merged by ashdelta/fingers.py\n"
                                 + "\n".join(result) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
