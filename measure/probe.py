import re


class ProbeError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _subckt_span(lines, subckt, error):
    """The indices of a subcircuit's .subckt and .ends lines. It must be defined once and end before any other."""
    starts = [k for k, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(subckt)}\s", line)]
    if len(starts) != 1:
        raise error(f"the netlist defines .subckt {subckt} {len(starts)} times")
    end = next((k for k in range(starts[0] + 1, len(lines)) if re.match(r"(?i)\.(ends|subckt)\b", lines[k])), None)
    if end is None or not re.match(r"(?i)\.ends\b", lines[end]):
        raise error(f".subckt {subckt} has no .ends")
    return starts[0], end


def insert_loop_probe(text, subckt, suffix="_probe"):
    """The netlist with a double-injection probe at the net that joins two of a subcircuit's resistors to MOS gates.

    That net is the common-mode feedback node of a resistive sense. The outputs at the resistors' other ends may
    drive gates too (the latch, in a flat extracted core), but each of them ends only one resistor. The sense net's
    gates move to a new net, and a voltage source vprobe from the gate side to the resistor side, and a current
    source iprobe into the gate side, join them.
    Both sources are 0 V and 0 A, with AC magnitudes of 0 until a run alters them.
    """
    lines = _logical_lines(text)
    start, end = _subckt_span(lines, subckt, ProbeError)

    devices = {}
    for k in range(start + 1, end):
        words = lines[k].split()
        model = next((index for index, word in enumerate(words) if "sky130_fd_pr__" in word.lower()), None)
        if words and words[0][0] in "xXmMrR" and model:
            devices[k] = (words, model)
    ends = [net for words, model in devices.values() if "__res_" in words[model].lower() for net in words[1:3]]
    resistor_nets = {net for net in ends if ends.count(net) > 1}
    gate_nets = {words[2] for words, model in devices.values() if re.search(r"__[np]fet_", words[model].lower())}
    shared = sorted(resistor_nets & gate_nets)
    if len(shared) != 1:
        raise ProbeError(f"{subckt} has {len(shared)} nets that join two resistors to gates ({', '.join(shared) or 'none'}), not one")
    sense = shared[0]
    gate = sense + suffix

    for k, (words, model) in devices.items():
        if re.search(r"__[np]fet_", words[model].lower()) and words[2] == sense:
            words[2] = gate
            lines[k] = " ".join(words)
    lines[end:end] = [f"vprobe {gate} {sense} dc 0 ac 0", f"iprobe 0 {gate} dc 0 ac 0"]
    return "\n".join(lines), sense
