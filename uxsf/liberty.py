"""Liberty of the library at one corner, written from the characterisation results."""

import argparse
import json
import math
import sys
from pathlib import Path

import jinja2

from .area import AreaError, outline_area
from .charz import CELLS, CharzError, corners

ROOT = Path(__file__).resolve().parents[1]
CHARZ = ROOT / "build/charz"
LEF = ROOT / "lef"
OUT = ROOT / "build/lib"
TEMPLATES = Path(__file__).resolve().parent / "templates"
LIBRARY = "uxsyncflop"

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                "rise_power", "fall_power")
FLOP_JOBS = ("delay", "static", "setup_rise", "setup_fall", "hold_rise", "hold_fall", "pulse")
BUFFER_JOBS = ("delay", "static")
DELAY_POINTS = 7
CONSTRAINT_POINTS = 3


class LibertyError(ValueError):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def jobs(cell):
    return BUFFER_JOBS if cell.kind == "buffer" else FLOP_JOBS


# shape checks

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where} is {value!r}, not a finite number")
    return float(value)


def vector(value, length, where):
    if not isinstance(value, list) or len(value) != length:
        raise LibertyError(f"{where} is not a list of {length} numbers")
    return [number(item, f"{where}[{index}]") for index, item in enumerate(value)]


def matrix(value, rows, columns, where):
    if not isinstance(value, list) or len(value) != rows:
        raise LibertyError(f"{where} is not {rows} rows of {columns}")
    return [vector(row, columns, f"{where}[{index}]") for index, row in enumerate(value)]


def field(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise LibertyError(f"{where} has no {key}")
    return data[key]


def expect(data, key, wanted, where):
    found = field(data, key, where)
    if found != wanted:
        raise LibertyError(f"{where} has {key} {found!r}, expected {wanted!r}")


def ascending(values, where):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibertyError(f"{where} does not ascend")
    return values


# one reader per job

def read_delay(data, cell, where):
    arc = field(data, "arc", where)
    expect(arc, "pin", cell.output, f"{where} arc")
    expect(arc, "related_pin", cell.clock or cell.inputs[0], f"{where} arc")
    table = {
        "pin": arc["pin"],
        "related_pin": arc["related_pin"],
        "index_1": ascending(vector(field(arc, "index_1", f"{where} arc"), DELAY_POINTS,
                                    f"{where} arc index_1"), f"{where} arc index_1"),
        "index_2": ascending(vector(field(arc, "index_2", f"{where} arc"), DELAY_POINTS,
                                    f"{where} arc index_2"), f"{where} arc index_2"),
    }
    for name in DELAY_TABLES:
        table[name] = matrix(field(arc, name, f"{where} arc"), DELAY_POINTS, DELAY_POINTS,
                             f"{where} arc {name}")

    pin_power = field(data, "pin_power", where)
    if not isinstance(pin_power, dict):
        raise LibertyError(f"{where} pin_power is not an object")
    wanted = () if cell.kind == "buffer" else cell.inputs
    for pin in wanted:
        if pin not in pin_power:
            raise LibertyError(f"{where} pin_power has no {pin}")
    power = {}
    for pin, entry in pin_power.items():
        if pin not in cell.inputs:
            raise LibertyError(f"{where} pin_power names {pin}, which is no input of {cell.name}")
        label = f"{where} pin_power {pin}"
        power[pin] = {"index_1": ascending(vector(field(entry, "index_1", label), DELAY_POINTS,
                                                  f"{label} index_1"), f"{label} index_1")}
        for name in ("rise_power", "fall_power"):
            power[pin][name] = vector(field(entry, name, label), DELAY_POINTS, f"{label} {name}")
    return {"arc": table, "pin_power": power}


def read_static(data, cell, where):
    found = field(data, "capacitance", where)
    capacitance = {}
    for pin in cell.inputs:
        entry = field(found, pin, f"{where} capacitance")
        capacitance[pin] = {sense: number(field(entry, sense, f"{where} capacitance {pin}"),
                                          f"{where} capacitance {pin} {sense}")
                            for sense in ("rise", "fall")}

    states = field(data, "leakage", where)
    if not isinstance(states, list) or not states:
        raise LibertyError(f"{where} leakage is not a list of states")
    leakage = []
    for index, state in enumerate(states):
        label = f"{where} leakage[{index}]"
        when = field(state, "when", label)
        if not isinstance(when, str) or not when:
            raise LibertyError(f"{label} when is {when!r}")
        leakage.append({"when": when, "value": number(field(state, "value", label), f"{label} value")})
    return {"capacitance": capacitance, "leakage": leakage}


def read_constraint(data, cell, where, timing_type, sense):
    table = field(data, "table", where)
    label = f"{where} table"
    expect(table, "pin", cell.data, label)
    expect(table, "related_pin", cell.clock, label)
    expect(table, "timing_type", timing_type, label)
    expect(table, "sense", sense, label)
    return {
        "index_1": ascending(vector(field(table, "index_1", label), CONSTRAINT_POINTS,
                                    f"{label} index_1"), f"{label} index_1"),
        "index_2": ascending(vector(field(table, "index_2", label), CONSTRAINT_POINTS,
                                    f"{label} index_2"), f"{label} index_2"),
        "values": matrix(field(table, "values", label), CONSTRAINT_POINTS, CONSTRAINT_POINTS,
                         f"{label} values"),
    }


def read_pulse(data, cell, where):
    table = field(data, "table", where)
    label = f"{where} table"
    expect(table, "pin", cell.clock, label)
    expect(table, "timing_type", "min_pulse_width", label)
    pulse = {"index_1": ascending(vector(field(table, "index_1", label), CONSTRAINT_POINTS,
                                         f"{label} index_1"), f"{label} index_1")}
    for name in ("rise_constraint", "fall_constraint"):
        pulse[name] = vector(field(table, name, label), CONSTRAINT_POINTS, f"{label} {name}")
    return pulse


def read_job(path, cell, corner, job):
    where = shown(path)
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LibertyError(f"{where} is not readable JSON: {error}")
    expect(data, "cell", cell.name, where)
    expect(data, "corner", corner, where)
    expect(data, "job", job, where)
    if job == "delay":
        return read_delay(data, cell, where)
    if job == "static":
        return read_static(data, cell, where)
    if job == "pulse":
        return read_pulse(data, cell, where)
    check, _, sense = job.partition("_")
    return read_constraint(data, cell, where, f"{check}_rising", sense)


# cell and library assembly

def cell_view(cell, results, area):
    delay = results["delay"]
    static = results["static"]
    pins = []
    for pin in cell.inputs:
        rise = static["capacitance"][pin]["rise"]
        fall = static["capacitance"][pin]["fall"]
        view = {
            "name": pin,
            "clock": pin == cell.clock,
            "capacitance": (rise + fall) / 2,
            "rise_capacitance": rise,
            "fall_capacitance": fall,
            "max_transition": delay["arc"]["index_1"][-1],
            "power": delay["pin_power"].get(pin),
            "constraints": [],
            "pulse": None,
        }
        if pin == cell.data:
            for check in ("setup", "hold"):
                view["constraints"].append({
                    "related_pin": cell.clock,
                    "timing_type": f"{check}_rising",
                    "rise_constraint": results[f"{check}_rise"],
                    "fall_constraint": results[f"{check}_fall"],
                })
        if pin == cell.clock:
            view["pulse"] = results["pulse"]
        pins.append(view)

    if cell.kind == "buffer":
        states = []
        function = f"!{cell.inputs[0]}" if cell.inverting else cell.inputs[0]
        timing_type = "combinational"
        timing_sense = "negative_unate" if cell.inverting else "positive_unate"
    else:
        # one ff group per stage, so that no tool takes a synchroniser for one flop
        names = [f"IQ{stage + 1}" for stage in range(cell.stages)] if cell.stages > 1 else ["IQ"]
        states = [{"state": name, "inverse": f"{name}_N", "clocked_on": cell.clock,
                   "next_state": previous}
                  for name, previous in zip(names, [cell.data] + names[:-1])]
        function = names[-1]
        timing_type, timing_sense = "rising_edge", "non_unate"

    leakage = static["leakage"]
    return {
        "name": cell.name,
        "area": area,
        "dont_use": cell.kind == "sync",
        "leakage": leakage,
        "cell_leakage_power": sum(state["value"] for state in leakage) / len(leakage),
        "states": states,
        "inputs": pins,
        "output": {
            "name": cell.output,
            "function": function,
            "max_capacitance": delay["arc"]["index_2"][-1],
            "timing_type": timing_type,
            "timing_sense": timing_sense,
            "arc": delay["arc"],
        },
    }


def gather(corner, cells, charz=CHARZ, lef=LEF):
    """Read and check every job file of every cell, reporting all problems at once."""
    missing = []
    problems = []
    views = []
    for name in cells:
        cell = CELLS[name]
        results = {}
        for job in jobs(cell):
            path = Path(charz) / corner / name / f"{job}.json"
            if not path.is_file():
                missing.append(shown(path))
                continue
            try:
                results[job] = read_job(path, cell, corner, job)
            except LibertyError as error:
                problems.append(str(error))
        try:
            area = outline_area(Path(lef) / f"{name}.lef")
        except AreaError as error:
            problems.append(str(error))
            continue
        if len(results) == len(jobs(cell)):
            views.append(cell_view(cell, results, area))

    if missing or problems:
        lines = []
        if missing:
            lines.append(f"{len(missing)} characterisation result(s) missing:")
            lines += [f"  {path}" for path in missing]
        if problems:
            lines.append(f"{len(problems)} characterisation result(s) unusable:")
            lines += [f"  {problem}" for problem in problems]
        raise LibertyError("\n".join(lines))
    return views


def fmt(value):
    text = f"{value:.7g}"
    return "0" if text == "-0" else text


def render(corner, views, command, sources):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     trim_blocks=True, lstrip_blocks=True)
    environment.filters["num"] = fmt
    environment.filters["row"] = lambda values: ", ".join(fmt(value) for value in values)
    template = environment.get_template(f"{LIBRARY}.lib.j2")
    return template.render(library=f"{LIBRARY}__{corner.name}", corner=corner, cells=views,
                           command=command, sources=sources, delay_points=DELAY_POINTS,
                           constraint_points=CONSTRAINT_POINTS)


def write(corner_name, cells=None, charz=CHARZ, lef=LEF, out=None, command=None):
    known = corners()
    if corner_name not in known:
        raise LibertyError(f"unknown corner {corner_name}, expected one of {', '.join(known)}")
    cells = list(cells or CELLS)
    views = gather(corner_name, cells, charz, lef)
    out = Path(out) if out else OUT / f"{LIBRARY}__{corner_name}.lib"
    sources = [f"{shown(charz)}/{corner_name}/CELL/JOB.json", f"{shown(lef)}/CELL.lef"]
    text = render(known[corner_name], views, command or f"python -m uxsf.liberty {corner_name}",
                  sources)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uxsf.liberty")
    parser.add_argument("corner")
    parser.add_argument("--charz", default=CHARZ, help="folder of CORNER/CELL/JOB.json")
    parser.add_argument("--lef", default=LEF, help="folder of CELL.lef")
    parser.add_argument("--out", help="Liberty file to write")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    command = " ".join(["python -m uxsf.liberty", *argv])
    try:
        out = write(args.corner, charz=args.charz, lef=args.lef, out=args.out, command=command)
    except (LibertyError, CharzError) as error:
        print(f"error: {args.corner}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
