import math


def worst(values, sense):
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    if not values:
        raise ValueError("no values to pick from")
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
    pick = min if sense == "min" else max
    name = pick(values, key=values.get)
    return name, values[name]
