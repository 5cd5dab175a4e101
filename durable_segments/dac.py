# ----------------------------------------------------------------------------
# dac.py   split DAC weights from top-plate levels
# ----------------------------------------------------------------------------

import math

FULL_SCALE_STEPS = 1024

# bottom plates and their nominal weights in LSB of the whole DAC
NOMINAL_LSB = {f"seg{index}": 64 for index in range(15)}
NOMINAL_LSB.update({"b5": 32, "b4": 16, "sub3": 8, "sub2": 4, "sub1": 2, "sub0": 1})


def full_scale_lsb(v0, v1, v1023):
    """Code 0 to 1023 plus one sub-LSB, over 1024 steps."""
    lsb = (v1023 - v0 + v1 - v0) / FULL_SCALE_STEPS
    if not (math.isfinite(lsb) and lsb > 0):
        raise ValueError(f"full-scale step {lsb:.6g} V is not positive")
    return lsb


def sub_weight_lsb(v0, v1, v15, v1023):
    return (v15 - v0 + v1 - v0) / full_scale_lsb(v0, v1, v1023)


def bit_weight_lsb(v0, v_code, v1, v1023):
    return (v_code - v0) / full_scale_lsb(v0, v1, v1023)


def bit_weights(levels):
    """Weight of each bottom plate switched alone, from the level with it on.

    levels holds code0, code1023 and on_NAME for every name of NOMINAL_LSB;
    on_sub0 is code 1.
    """
    v0, v1, v1023 = levels["code0"], levels["on_sub0"], levels["code1023"]
    return {name: bit_weight_lsb(v0, levels[f"on_{name}"], v1, v1023) for name in NOMINAL_LSB}


def weight_excess_lsb(weights):
    """Largest |weight - nominal| over every bottom plate."""
    missing = [name for name in NOMINAL_LSB if name not in weights]
    if missing:
        raise ValueError(f"no weight for {', '.join(missing)}")
    excess = [abs(weights[name] - nominal) for name, nominal in NOMINAL_LSB.items()]
    if not all(math.isfinite(value) for value in excess):
        raise ValueError("a weight is not finite")
    return max(excess)
