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


def device_ratios(moved, preamp, latch, latch_inputs=("xminp", "xminn")):
    """Each device's output moved by 1 mV at its gate over the output moved by 1 mV at the input, with its one-sigma
    threshold mismatch in mV, and the output moved at the input.

    moved(source) is the output's change for 1 mV on a source of the shifted netlist. The latch's input pair sits
    behind the preamplifier, so its ratio is the inverse of the preamplifier's gain.
    """
    gain = moved("vinput")
    ratios = {}
    for name, model, width, length, source in preamp:
        ratios[name.lower()] = (input_referred_mv(moved(f"v.xpreamp.{source}"), gain, 1.0),
                                sigma_vt_mv(model, width, length))
    for name, model, width, length, source in latch:
        if name.lower() in latch_inputs:
            ratios[name.lower()] = (input_referred_mv(1e-3, gain, 1.0), sigma_vt_mv(model, width, length))
    return ratios, gain


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


# The preamplifier's schematic with its gates moved, at the DAC's code 16 with the latch and SR as its load
SHIFTED_DECK = """* Lilvane offset shares: output moved by 1 mV in series with each gate, against 1 mV at the input
.param vcm={vcm}
.include "{header}"
.include "{cells}"

vsupply vdd 0 {{vdd}}
ireference vdd ibias 10u
vcommon common 0 {{vcm}}
vinput vip common dc 0
rsourcen common vin 1k
xbias vdd 0 ibias vbp vbl vcasn vcasp lilvane_bias
xpreamp vdd 0 vip vin ap an foldp foldn vbp vbl vcasn 0 gatep gaten lilvane_preamp
xtrimdac vdd 0 vbp vcasp 0 0 0 0 vdd 0 foldp foldn gatep gaten lilvane_trimdac
xlatch vdd 0 0 ap an lp ln lilvane_latch
xsr vdd 0 lp ln outp outn decided lilvane_sr
.end
"""
