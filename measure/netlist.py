# ------------------------------------------------------------------------------
# netlist.py  SPICE lines and subcircuits of a netlist
# ------------------------------------------------------------------------------


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line[0] in "*$":
            continue
        if line[0] == "+":
            if not lines:
                raise NetlistError(f"continuation without a line: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Name (lower case) -> (ports, body lines); ngspice keeps the first definition."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} in {current[0]}")
            current = (words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found.setdefault(current[0], current[1:])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return found
