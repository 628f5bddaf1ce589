"""Access points that OpenROAD's pin access finds on each signal pin, ours beside the kit's."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .tracks import KIT, TrackError, kit_lef, read_macro

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python -m uxsf.views.access"

# One placed instance with only the pin under test on a net, so that the router's counters
# belong to that pin alone.
SCRIPT = """\
read_lef {platform}/lef/sky130_fd_sc_hd.tlef
read_lef {platform}/lef/sky130_fd_sc_hd_merged.lef
{own_lef}
read_verilog {verilog}
link_design top
initialize_floorplan -die_area {{0 0 40 10.88}} -core_area {{2.76 2.72 37.26 8.16}} -site unithd
source {platform}/make_tracks.tcl
place_inst -name dut -location {{5.52 2.72}} -orientation R0 -status FIRM
place_pins -hor_layers met3 -ver_layers met2
pin_access -verbose 1
"""
VERILOG = """\
module top (input pin_net);
  {cell} dut (.{pin}(pin_net));
endmodule
"""
COUNTERS = ("stdCellGenAp", "stdCellValidPlanarAp", "stdCellValidViaAp", "stdCellPinNoAp",
            "stdCellPinCnt")
COUNTER = re.compile(r"^#(\w+)\s*=\s*(\S+)\s*$")


class AccessError(ValueError):
    pass


@dataclass(frozen=True)
class Access:
    cell: str
    pin: str
    generated: int
    planar: int
    via: int
    missed: bool

    @property
    def valid(self):
        return self.planar + self.via


def counters(log):
    """The pin access counters of one openroad log, for exactly one pin."""
    found = {}
    for line in log.splitlines():
        match = COUNTER.match(line.strip())
        if match and match.group(1) in COUNTERS:
            if match.group(1) in found:
                raise AccessError(f"#{match.group(1)} is printed twice")
            try:
                found[match.group(1)] = int(match.group(2))
            except ValueError:
                raise AccessError(f"cannot read #{match.group(1)} = {match.group(2)}") from None
    missing = [name for name in COUNTERS if name not in found]
    if missing:
        raise AccessError(f"no #{', #'.join(missing)} in the pin access report")
    if found["stdCellPinCnt"] != 1:
        raise AccessError(f"pin access looked at {found['stdCellPinCnt']} pins, not one")
    return found


def measure(cell, pin, lef, workdir, openroad="openroad"):
    """Run pin access on one instance of cell with pin alone connected."""
    if shutil.which(openroad) is None:
        raise AccessError(f"{openroad} is not on PATH")
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    platform = Path(flow_home) / "platforms/sky130hd"
    if not (platform / "make_tracks.tcl").is_file():
        raise AccessError(f"no sky130hd platform under {flow_home}")

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    verilog = workdir / "top.v"
    verilog.write_text(VERILOG.format(cell=cell, pin=pin))
    own_lef = "" if lef is None else f"read_lef {Path(lef).resolve()}"
    script = workdir / "access.tcl"
    script.write_text(SCRIPT.format(platform=platform, own_lef=own_lef, verilog=verilog))

    done = subprocess.run([openroad, "-no_init", "-exit", str(script)], cwd=workdir,
                          capture_output=True, text=True)
    (workdir / "access.log").write_text(done.stdout + done.stderr)

    # The router stops with DRT-0073 on a pin that it cannot reach, before its counters.
    if done.returncode != 0 and f"No access point for dut/{pin} " in done.stdout + done.stderr:
        return Access(cell, pin, 0, 0, 0, True)
    if done.returncode != 0:
        raise AccessError(f"openroad exited with {done.returncode} on {cell} {pin}, "
                          f"see {workdir / 'access.log'}")
    try:
        found = counters(done.stdout)
    except AccessError as error:
        raise AccessError(f"{cell} {pin}: {error}") from None
    return Access(cell, pin, found["stdCellGenAp"], found["stdCellValidPlanarAp"],
                  found["stdCellValidViaAp"], found["stdCellPinNoAp"] > 0)


def survey(lef_dir, workdir):
    """Every signal pin of our four cells and of the kit's cells they are held to."""
    cells = [(cell, Path(lef_dir) / f"{cell}.lef", True) for cell in KIT]
    cells += [(kit, kit_lef(), False) for kit in dict.fromkeys(KIT.values())]
    results = []
    for cell, lef, ours in cells:
        macro = read_macro(lef, cell)
        for pin in macro.pins.values():
            if pin.signal:
                results.append(measure(cell, pin.name, lef if ours else None,
                                       Path(workdir) / cell / pin.name))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--lef-dir", default=ROOT / "lef", type=Path)
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="uxsf-access-") as workdir:
            results = survey(args.lef_dir, workdir)
    except (AccessError, TrackError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"{'cell':26}{'pin':5}{'generated':>10}{'valid':>7}{'via':>5}  access")
    for result in results:
        print(f"{result.cell:26}{result.pin:5}{result.generated:10}{result.valid:7}{result.via:5}"
              f"  {'none' if result.missed else 'found'}")
    return 1 if any(result.missed for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
