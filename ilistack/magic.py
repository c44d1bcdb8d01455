# Magic batch writer

import shutil
import subprocess
from pathlib import Path

import jinja2

from ilistack.kit import kit_file

TEMPLATES = Path(__file__).parent / "templates"
USES = {"vdd": "power", "vss": "ground"}


class MagicError(RuntimeError):
    pass


def magicrc():
    return kit_file("libs.tech", "magic", "sky130A.magicrc", error=MagicError)


def render(layout, mag_dir, gds_path, drc_report=None):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True, lstrip_blocks=True,
        undefined=jinja2.StrictUndefined,
    )
    labels = [
        {"text": l.text, "layer": l.layer, "x0": l.x0, "y0": l.y0, "x1": l.x1, "y1": l.y1,
         "port": l.port, "use": USES.get(l.text, "signal")}
        for l in layout.labels
    ]
    return environment.get_template("cell.tcl.j2").render(
        name=layout.name, rects=layout.rects, labels=labels,
        mag_dir=str(mag_dir), gds_path=str(gds_path), drc_report=drc_report and str(drc_report),
    )


def run(script_path, log_path, timeout=600):
    # Run Magic in batch from the script's folder and keep its log beside it.
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script_path)]
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                timeout=timeout)
    if result.returncode != 0:
        raise MagicError(f"magic exited {result.returncode}, see {log_path}")


def write_cell(layout, build="build", drc=False):
    build = Path(build)
    for folder in ("magic", "mag", "gds"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    mag_path = (build / "mag" / f"{layout.name}.mag").resolve()
    gds_path = (build / "gds" / f"{layout.name}.gds").resolve()
    report = (build / "magic" / f"{layout.name}.drc").resolve() if drc else None
    for stale in (mag_path, gds_path, report):
        if stale and stale.exists():
            stale.unlink()
    script = build / "magic" / f"{layout.name}.tcl"
    script.write_text(render(layout, mag_path.parent, gds_path, report))
    run(script, build / "magic" / f"{layout.name}.log")

    # Fail when Magic wrote nothing, since it exits 0 after most script errors
    for path in (mag_path, gds_path) + ((report,) if report else ()):
        if not path.is_file():
            raise MagicError(f"magic did not write {path}, see {build / 'magic' / layout.name}.log")
    return gds_path
