"""Initial conditions of every rectifier node from the chain's per-stage node voltages."""
from . import stage

VARIANT = {k: "sbg_stage" for k in range(1, 5)} | {k: "sbg_stage_s2" for k in range(5, 9)} \
    | {9: "sbg_stage_s3", 10: "sbg_stage_s3"}
STAGES = range(1, 11)


def ladder(vout, settled):
    """Per-stage node voltages of an even ladder from settled stages (variant -> Settled)."""
    step = vout / 10
    nodes = {}
    for k in STAGES:
        one = settled[VARIANT[k]]
        vin = (k - 1) * step
        nodes[k] = {"s": k * step, "g": vin + step - one.gap,
                    "mid": vin + step + (one.mid - one.step), "n1": vin + one.n1}
    return nodes


def rectifier(prefix, nodes, gate_scale=1.0):
    """.ic entries for a ten-stage rectifier instance (prefix like 'xtop.xrect').

    gate_scale sets each gate at that fraction of its settled level above the stage's input.
    """
    entries = {}
    for k in STAGES:
        node = nodes[k]
        vin = nodes[k - 1]["s"] if k > 1 else 0.0
        name = f"{prefix}.x{k}"
        gate = vin + (node["g"] - vin) * gate_scale
        entries[f"{name}.g"] = gate
        entries[f"{name}.n1"] = node["n1"]
        entries[f"{name}.xcore.mid"] = node["mid"]
        if k < 10:
            entries[f"{prefix}.s{k}"] = node["s"]
        entries |= stage.stack_presets(name, VARIANT[k], node["s"])
    return entries


def ic_line(entries):
    return ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in entries.items())
