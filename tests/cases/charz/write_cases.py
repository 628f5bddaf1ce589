"""Writes the synthetic characterisation results under tests/cases/charz/tt_025C_1v80."""

import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORNER = "tt_025C_1v80"

SLEWS = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5]
LOADS_DRIVE_1 = [0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620583]
LOADS_DRIVE_4 = [0.0005, 0.0015941, 0.0050819, 0.0162015, 0.0516512, 0.1646665, 0.5172828]
CONSTRAINT_SLEWS = [0.01, 0.5, 1.5]

# intrinsic delay in ns and output resistance in kohm, made up but of the kit's order
CELLS = {
    "ux_dff_tg_1": {"kind": "flop", "delay": 0.26, "resistance": 9.0, "loads": LOADS_DRIVE_1},
    "ux_dff_hard_1": {"kind": "flop", "delay": 0.28, "resistance": 9.5, "loads": LOADS_DRIVE_1},
    "ux_sync2_1": {"kind": "flop", "delay": 0.30, "resistance": 9.0, "loads": LOADS_DRIVE_1},
    "ux_dff_c2mos_1": {"kind": "flop", "delay": 0.34, "resistance": 9.2, "loads": LOADS_DRIVE_1},
    "ux_clkbuf_4": {"kind": "buffer", "delay": 0.09, "resistance": 2.4, "loads": LOADS_DRIVE_4},
}


def grid(function, rows, columns):
    return [[round(function(row, column), 7) for column in columns] for row in rows]


def result(cell, job, **data):
    return {"cell": cell, "corner": CORNER, "job": job, "transients": 1, "simulated_ns": 1.0,
            "devices": 1, **data}


def delay(cell, spec):
    loads = spec["loads"]
    resistance = spec["resistance"]
    arc = {
        "pin": "X" if spec["kind"] == "buffer" else "Q",
        "related_pin": "A" if spec["kind"] == "buffer" else "CLK",
        "index_1": SLEWS,
        "index_2": loads,
        "cell_rise": grid(lambda s, c: spec["delay"] + 0.15 * s + 1.1 * resistance * c, SLEWS, loads),
        "cell_fall": grid(lambda s, c: spec["delay"] + 0.12 * s + 0.8 * resistance * c, SLEWS, loads),
        "rise_transition": grid(lambda s, c: 0.02 + 0.01 * s + resistance * c, SLEWS, loads),
        "fall_transition": grid(lambda s, c: 0.015 + 0.01 * s + 0.75 * resistance * c, SLEWS, loads),
        "rise_power": grid(lambda s, c: 0.018 + 0.002 * s + 0.01 * c, SLEWS, loads),
        "fall_power": grid(lambda s, c: 0.019 + 0.002 * s - 0.01 * c, SLEWS, loads),
    }
    pin_power = {}
    if spec["kind"] != "buffer":
        pin_power = {
            "CLK": {"index_1": SLEWS, "rise_power": [round(0.017 + 0.001 * s, 7) for s in SLEWS],
                    "fall_power": [round(0.023 + 0.001 * s, 7) for s in SLEWS]},
            "D": {"index_1": SLEWS, "rise_power": [round(-0.002 + 0.001 * s, 7) for s in SLEWS],
                  "fall_power": [round(0.0135 + 0.001 * s, 7) for s in SLEWS]},
        }
    return result(cell, "delay", arc=arc, pin_power=pin_power)


def static(cell, spec):
    if spec["kind"] == "buffer":
        capacitance = {"A": {"rise": 0.0024, "fall": 0.0023}}
        states = ["A&X", "!A&!X"]
    else:
        capacitance = {"CLK": {"rise": 0.0019, "fall": 0.0017}, "D": {"rise": 0.0017, "fall": 0.0016}}
        states = [f"{clk}CLK&{d}D&{q}Q" for clk in ("", "!") for d in ("", "!") for q in ("", "!")]
    leakage = [{"when": when, "value": round(0.008 + 0.0002 * index, 7)}
               for index, when in enumerate(states)]
    return result(cell, "static", capacitance=capacitance, leakage=leakage)


def constraint(cell, check, sense):
    if check == "setup":
        function = lambda c, d: 0.06 + 0.1 * d - 0.04 * c + (0.03 if sense == "fall" else 0)
    else:
        function = lambda c, d: -0.03 - 0.08 * d + 0.05 * c - (0.02 if sense == "fall" else 0)
    table = {"pin": "D", "related_pin": "CLK", "timing_type": f"{check}_rising", "sense": sense,
             "index_1": CONSTRAINT_SLEWS, "index_2": CONSTRAINT_SLEWS,
             "values": grid(function, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS)}
    return result(cell, f"{check}_{sense}", table=table)


def pulse(cell):
    table = {"pin": "CLK", "timing_type": "min_pulse_width", "index_1": CONSTRAINT_SLEWS,
             "rise_constraint": [round(0.17 + s / 0.6, 7) for s in CONSTRAINT_SLEWS],
             "fall_constraint": [round(0.21 + s / 0.6, 7) for s in CONSTRAINT_SLEWS]}
    return result(cell, "pulse", table=table)


def main():
    for cell, spec in CELLS.items():
        results = [delay(cell, spec), static(cell, spec)]
        if spec["kind"] != "buffer":
            results += [constraint(cell, check, sense) for check in ("setup", "hold")
                        for sense in ("rise", "fall")]
            results.append(pulse(cell))
        folder = HERE / CORNER / cell
        folder.mkdir(parents=True, exist_ok=True)
        for data in results:
            (folder / f"{data['job']}.json").write_text(json.dumps(data) + "\n")


if __name__ == "__main__":
    main()
