"""Initial conditions of every rectifier node from a settled one-stage run."""

STACKS = {k: 1 for k in range(1, 5)} | {k: 2 for k in range(5, 9)} | {9: 3, 10: 3}


def rectifier(prefix, vout, settled, rfin_dc=0.0):
    """.ic entries for a ten-stage rectifier instance (prefix like 'xtop.xrect')."""
    step = vout / 10
    entries = {}
    for k in range(1, 11):
        vin = (k - 1) * step
        stage = f"{prefix}.x{k}"
        g = vin + step + (settled.gate - settled.step)
        n1 = vin + settled.n1
        entries[f"{stage}.g"] = g
        entries[f"{stage}.n1"] = n1
        entries[f"{stage}.xcore.mid"] = vin + step + (settled.mid - settled.step)
        if k < 10:
            entries[f"{prefix}.s{k}"] = k * step
        out = k * step
        if STACKS[k] == 2:
            entries[f"{stage}.c1"] = (rfin_dc + n1) / 2
            entries[f"{stage}.c2"] = (rfin_dc + g) / 2
            entries[f"{stage}.d1"] = out / 2
        elif STACKS[k] == 3:
            entries[f"{stage}.c1"] = rfin_dc + (n1 - rfin_dc) / 3
            entries[f"{stage}.c3"] = rfin_dc + 2 * (n1 - rfin_dc) / 3
            entries[f"{stage}.c2"] = rfin_dc + (g - rfin_dc) / 3
            entries[f"{stage}.c4"] = rfin_dc + 2 * (g - rfin_dc) / 3
            entries[f"{stage}.d1"] = 2 * out / 3
            entries[f"{stage}.d2"] = out / 3
    return entries


def ic_line(entries):
    return ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in entries.items())


def bias_nodes(prefix):
    return [f"{prefix}.x{k}.g" for k in range(1, 11)]
