from vetch.testbench import POINTS, parameter_name


def pwl(parameters, pin):
    """The PWL points of a pin's source, from a trial's parameters."""
    return [(0.0, parameters[parameter_name(pin, "v", 0)])] + [
        (parameters[parameter_name(pin, "t", index)], parameters[parameter_name(pin, "v", index)])
        for index in range(1, POINTS)]


def ramps(parameters, pin):
    """Each ramp of the pin as (begin, end, rising)."""
    points = pwl(parameters, pin)
    return [(begin, end, after > before) for (begin, before), (end, after) in zip(points, points[1:])
            if after != before]


def extracted(cell, folder):
    """The cell's C-only extraction of the kit layout, made in `folder` by the bench's Magic script as make
    makes it."""
    import os
    import subprocess
    from pathlib import Path

    from vetch.spec import ROOT

    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "vetch" / "extract_c.tcl")],
                         cwd=folder, env=dict(os.environ, CELL=cell), capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return folder / "build" / "extracted" / f"{cell}.spice"
