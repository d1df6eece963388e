import math
import re

from .probe import _logical_lines, _subckt_span

# One-sigma threshold mismatch constants of the kit's models_global.spice, mV um
MATCHING = {"pfet_01v8_lvt": 10.9, "pfet_01v8": 5.9, "nfet_01v8": 3.4, "nfet_01v8_lvt": 5.5}


class ShareError(ValueError):
    pass


def _size(words, key):
    found = [word.split("=", 1)[1] for word in words if word.lower().startswith(key + "=")]
    if len(found) != 1:
        raise ShareError(f"{words[0]} has {len(found)} values of {key}")
    return float(found[0])


def gate_sources(text, subckt):
    """The netlist with a 0 V source in series with the gate of every MOS device of one subcircuit.

    Returns the new text and, for each device, its name, model, W, L and the name of its source.
    """
    lines = _logical_lines(text)
    start, end = _subckt_span(lines, subckt, ShareError)

    devices, added = [], []
    for k in range(start + 1, end):
        words = lines[k].split()
        match = next((re.search(r"sky130_fd_pr__([np]fet_\w+)", word) for word in words[1:6]
                      if re.search(r"sky130_fd_pr__[np]fet_", word)), None)
        if not words or not match:
            continue
        model = match.group(1)
        if model not in MATCHING:
            raise ShareError(f"{words[0]} is a {model}, which has no matching constant here")
        source = f"vshift_{words[0].lower()}"
        added.append(f"{source} shift_{words[0].lower()} {words[2]} dc 0")
        words[2] = f"shift_{words[0].lower()}"
        lines[k] = " ".join(words)
        devices.append((words[0], model, _size(words, "w"), _size(words, "l"), source))
    if not devices:
        raise ShareError(f".subckt {subckt} has no MOS device")
    lines[end:end] = added
    return "\n".join(lines), devices


def sigma_vt_mv(model, width, length):
    """One-sigma threshold mismatch of one device, from its total width and length in um."""
    if width <= 0 or length <= 0:
        raise ShareError(f"a device needs a positive size, not W {width} L {length}")
    return MATCHING[model] / math.sqrt(width * length)


def input_referred_mv(shift_output, input_output, sigma_mv):
    """A device's one-sigma share at the input, from the output moved by 1 mV at its gate and by 1 mV at the input."""
    if not all(map(math.isfinite, (shift_output, input_output, sigma_mv))) or input_output == 0:
        raise ShareError(f"the shares need finite outputs and a nonzero input response, not {shift_output}, {input_output}")
    return abs(shift_output / input_output) * sigma_mv


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))
