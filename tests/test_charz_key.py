import json

import pytest

from uxsf.charz import CharzError, Corner
from uxsf.charz.key import (Key, bring_up_to_date, job_key, keyed, model_files, read_keyed,
                            version_line)

CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
GRID = {"slews": [0.01, 1.5], "loads": [0.0005, 0.16], "constraint_slews": [0.01, 1.5]}
VERSION = "ngspice-45"

NETLIST = """\
* ux_clkbuf_4, extracted by Magic
.subckt ux_clkbuf_4 A VGND VNB VPB VPWR X
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
X1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""

MODELS = """\
* top library
.lib tt
.include tt/fets.spice
.lib other.spice shared
.endl tt
.lib ss
.include ss/fets.spice
.endl ss
"""

OTHER = """\
.lib shared
.include "shared/params.spice"
.endl shared
"""


class Inputs:
    """Small stand-ins for every input of a key, in a folder of their own."""

    def __init__(self, folder):
        self.folder = folder
        self.netlist = self.write("extracted/ux_clkbuf_4.spice", NETLIST)
        self.requirements = self.write("requirements.txt", "numpy==2.4.6\n")
        self.source = self.write("uxsf/charz/delay.py", "STEP = 10e-12\n")
        self.write("uxsf/spice/__init__.py", "MODELS = None\n")
        self.models = self.write("pdk/combined/sky130.lib.spice", MODELS)
        self.write("pdk/combined/other.spice", OTHER)
        self.tt_fets = self.write("pdk/combined/tt/fets.spice", ".model nfet nmos level=54\n")
        self.ss_fets = self.write("pdk/combined/ss/fets.spice", ".model nfet nmos level=54\n")
        self.params = self.write("pdk/combined/shared/params.spice", ".param toxe=4.1e-9\n")
        self.version = VERSION

    def write(self, name, text):
        path = self.folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path

    def key(self, job="delay"):
        return job_key(self.netlist, job, CORNER, GRID, self.models, self.version,
                       self.requirements, root=self.folder, models_root=self.folder / "pdk")


@pytest.fixture
def inputs(tmp_path):
    return Inputs(tmp_path)


# key

def test_key_is_sha256_of_every_input(inputs):
    key = inputs.key()
    assert len(key.digest) == 64 and int(key.digest, 16) >= 0
    assert list(key.inputs) == ["netlist", "job", "corner", "grid", "sources", "models",
                                "ngspice", "requirements"]
    assert inputs.key("static").digest != key.digest


def test_key_follows_a_netlist_value(inputs):
    before = inputs.key()
    inputs.netlist.write_text(NETLIST.replace("w=0.6", "w=0.65"))
    after = inputs.key()
    assert after.digest != before.digest
    assert before.changed(after.inputs) == ["netlist"]


def test_key_ignores_netlist_comment_lines(inputs):
    before = inputs.key()
    inputs.netlist.write_text(NETLIST.replace("extracted by Magic", "extracted by Magic 8.3.5")
                              + "* written 2026-12-22\n")
    assert inputs.key().digest == before.digest


def test_key_follows_a_source(inputs):
    before = inputs.key()
    inputs.source.write_text("STEP = 5e-12\n")
    assert before.changed(inputs.key().inputs) == ["sources"]


def test_key_follows_a_new_source(inputs):
    before = inputs.key()
    inputs.write("uxsf/spice/session.py", "")
    assert before.changed(inputs.key().inputs) == ["sources"]


def test_key_follows_the_models_of_its_section(inputs):
    before = inputs.key()
    inputs.tt_fets.write_text(".model nfet nmos level=54 version=4.5\n")
    assert before.changed(inputs.key().inputs) == ["models"]

    before = inputs.key()
    inputs.params.write_text(".param toxe=4.2e-9\n")
    assert before.changed(inputs.key().inputs) == ["models"]


def test_key_ignores_the_models_of_another_section(inputs):
    before = inputs.key()
    inputs.ss_fets.write_text(".model nfet nmos level=54 version=4.5\n")
    assert inputs.key().digest == before.digest


def test_model_files_follow_includes_and_lib_calls(inputs):
    names = [path.relative_to(inputs.folder / "pdk/combined").as_posix()
             for path in model_files(inputs.models, "tt")]
    assert names == ["sky130.lib.spice", "tt/fets.spice", "other.spice", "shared/params.spice"]


def test_key_follows_the_ngspice_version(inputs):
    before = inputs.key()
    inputs.version = "ngspice-46"
    assert before.changed(inputs.key().inputs) == ["ngspice"]


def test_key_follows_the_requirements(inputs):
    before = inputs.key()
    inputs.requirements.write_text("numpy==2.4.7\n")
    assert before.changed(inputs.key().inputs) == ["requirements"]


def test_version_line_from_ngspice_output():
    lines = ["stdout ******", "stdout ** ngspice-45", "stdout ** Creation Date: Thu Jan  1"]
    assert version_line(lines) == "ngspice-45"


# missing inputs

def test_missing_netlist_fails(inputs):
    inputs.netlist.unlink()
    with pytest.raises(CharzError, match="no extracted netlist"):
        inputs.key()


def test_missing_model_file_fails(inputs):
    inputs.params.unlink()
    with pytest.raises(CharzError, match="params.spice is missing"):
        inputs.key()


def test_missing_model_section_fails(inputs):
    inputs.models.write_text(MODELS.replace(".lib tt", ".lib typical"))
    with pytest.raises(CharzError, match="no section tt"):
        inputs.key()


def test_missing_version_line_fails(inputs):
    inputs.version = ""
    with pytest.raises(CharzError, match="version"):
        inputs.key()
    with pytest.raises(CharzError, match="version line"):
        version_line(["stdout ******", "stdout ** Creation Date: Thu Jan  1"])


def test_missing_requirements_fail(inputs):
    inputs.requirements.unlink()
    with pytest.raises(CharzError, match="requirements"):
        inputs.key()


# committed results

def result(job="delay"):
    return {"cell": "ux_clkbuf_4", "corner": CORNER.name, "job": job, "transients": 7,
            "simulated_ns": 120.5, "devices": 210, "arc": {"pin": "X"}, "pin_power": {}}


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


class Stub:
    def __init__(self):
        self.runs = 0

    def __call__(self):
        self.runs += 1
        return result()


def settle(committed, built, present, run, fresh=False):
    return bring_up_to_date(committed, built, present, run, fresh, "ux_clkbuf_4", CORNER.name,
                            "delay")


def test_matching_committed_result_is_placed_without_a_run(inputs, tmp_path):
    present = inputs.key()
    committed = write(tmp_path / "charz/delay.json", keyed(result(), present))
    built = tmp_path / "build/delay.json"
    run = Stub()
    assert settle(committed, built, present, run) == ("committed", [])
    assert run.runs == 0
    assert built.read_bytes() == committed.read_bytes()


def test_mismatched_committed_result_is_run_again(inputs, tmp_path):
    old = inputs.key()
    committed = write(tmp_path / "charz/delay.json", keyed(result(), old))
    inputs.source.write_text("STEP = 5e-12\n")
    present = inputs.key()
    built = tmp_path / "build/delay.json"
    run = Stub()
    assert settle(committed, built, present, run) == ("ran", ["sources"])
    assert run.runs == 1
    assert json.loads(built.read_text())["key"] == present.digest
    assert json.loads(committed.read_text())["key"] == old.digest

    # a second make keeps the run that is not committed yet
    assert settle(committed, built, present, run) == ("built", [])
    assert run.runs == 1


def test_missing_committed_result_is_run(inputs, tmp_path):
    run = Stub()
    action, reasons = settle(tmp_path / "charz/delay.json", tmp_path / "build/delay.json",
                             inputs.key(), run)
    assert action == "ran" and reasons == ["no committed result"] and run.runs == 1


def test_fresh_runs_a_matching_job(inputs, tmp_path):
    present = inputs.key()
    committed = write(tmp_path / "charz/delay.json", keyed(result(), present))
    run = Stub()
    assert settle(committed, tmp_path / "build/delay.json", present, run, fresh=True)[0] == "ran"
    assert run.runs == 1


def garbled(present):
    good = keyed(result(), present)
    short = dict(good, key=good["key"][:40])
    upper = dict(good, key=good["key"].upper())
    no_key = {name: value for name, value in good.items() if name != "key"}
    no_arc = {name: value for name, value in good.items() if name != "arc"}
    no_inputs = {name: value for name, value in good.items() if name != "inputs"}
    other_key = dict(good, key="0" * 64)
    return {"not JSON": '{"cell": "ux_clkbuf_4", "key": ', "no key": no_key,
            "short key": short, "upper-case key": upper, "no arc": no_arc,
            "no inputs": no_inputs, "key not of its inputs": other_key,
            "list": [good]}


@pytest.mark.parametrize("case", ["not JSON", "no key", "short key", "upper-case key", "no arc",
                                  "no inputs", "key not of its inputs", "list"])
@pytest.mark.parametrize("fresh", [False, True])
def test_garbled_committed_result_fails(inputs, tmp_path, case, fresh):
    present = inputs.key()
    committed = tmp_path / "charz/delay.json"
    committed.parent.mkdir(parents=True)
    data = garbled(present)[case]
    committed.write_text(data if isinstance(data, str) else json.dumps(data, indent=1))
    built = tmp_path / "build/delay.json"
    run = Stub()
    with pytest.raises(CharzError, match="charz/delay.json"):
        settle(committed, built, present, run, fresh)
    assert run.runs == 0 and not built.exists()


def test_committed_result_of_another_cell_fails(inputs, tmp_path):
    present = inputs.key()
    committed = write(tmp_path / "charz/delay.json",
                      keyed(dict(result(), cell="ux_dff_tg_1"), present))
    with pytest.raises(CharzError, match="cell ux_dff_tg_1"):
        read_keyed(committed, "ux_clkbuf_4", CORNER.name, "delay")


def test_garbled_built_result_is_run_again(inputs, tmp_path):
    built = write(tmp_path / "build/delay.json", {"cell": "ux_clkbuf_4"})
    run = Stub()
    assert settle(tmp_path / "charz/delay.json", built, inputs.key(), run)[0] == "ran"
    assert run.runs == 1


def test_key_survives_a_write_and_read(inputs, tmp_path):
    present = inputs.key()
    path = write(tmp_path / "delay.json", keyed(result(), present))
    data = read_keyed(path, "ux_clkbuf_4", CORNER.name, "delay")
    assert data["key"] == present.digest and Key(data["inputs"]).digest == present.digest
    assert list(data)[:5] == ["cell", "corner", "job", "key", "inputs"]
