"""Device counts of a SPICE hierarchy."""

import re

KIT_DEVICE = re.compile(r"sg13_(lv|hv)_(nmos|pmos)|rppd|rhigh|rsil|cap_cmim|cap_rfcmim|npn13g2\w*", re.I)
TRANSISTOR = re.compile(r"sg13_(lv|hv)_(nmos|pmos)|npn13g2\w*", re.I)


def subcircuits(texts):
    """{name in lower case: [(instance name, model or subcircuit name)]} of every .subckt in the texts."""
    found, inside = {}, None
    for text in texts:
        for line in text.replace("\n+", " ").split("\n"):
            words = re.sub(r"\s*=\s*", "=", re.split(r"\s[$;]", line)[0]).split()
            if not words or words[0].startswith("*"):
                continue
            first = words[0].lower()
            if first == ".subckt":
                # ngspice keeps the first definition of a name, and so do we
                inside = words[1].lower() if words[1].lower() not in found else None
                if inside:
                    found[inside] = []
            elif first == ".ends":
                inside = None
            elif inside and first[0] in "xm":
                plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
                if plain:
                    found[inside].append((words[0], plain[-1].lower()))
    return found


def count(texts, top, pattern=TRANSISTOR):
    """How many devices matching the pattern sit under the subcircuit `top`, instances expanded."""
    table = subcircuits(texts)
    memo = {}

    def under(name, path):
        if name in memo:
            return memo[name]
        if name in path:
            raise ValueError(f"{name} contains itself")
        total = 0
        for _, model in table.get(name, []):
            if pattern.fullmatch(model):
                total += 1
            elif model in table:
                total += under(model, path + (name,))
        memo[name] = total
        return total

    if top.lower() not in table:
        raise ValueError(f"there is no .subckt {top}")
    return under(top.lower(), ())
