# Kit model of the xhigh_po resistor

import re
from dataclasses import dataclass
from pathlib import Path

from ilistack import spice

CORNER = "tt"
TEMPERATURE = 27.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MODEL = "sky130_fd_pr__res_xhigh_po"


class ModelError(RuntimeError):
    """A kit model that does not read in the expected form."""


@dataclass(frozen=True)
class ModelParameters:
    sheet: float
    head_factor: float
    polycd: float
    length_offset: float
    width_offset: float
    crowding: float
    crowding_width: float
    head: float
    head_width: float
    body_tc1: float
    body_tc2: float
    body_tnom: float
    head_tc1: float
    head_tc2: float
    head_tnom: float
    widths: dict


@dataclass(frozen=True)
class Hand:
    body: float
    head: float

    @property
    def total(self):
        return self.body + 2 * self.head


# Kit models

def search(pattern, text, what):
    match = re.search(pattern, text)
    if match is None:
        raise ModelError(f"the kit's models hold no {what} in the expected form")
    return [float(value) for value in match.groups()]


def nominal(name, text):
    # Take the value at corner_factor = 1, as the include form sets it
    base, step = search(rf"\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                        text, name)
    return base + step


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\b", text, re.M | re.S)
    if match is None:
        raise ModelError(f"the kit's models hold no subcircuit {name}")
    return match.group(0)


def model_files(folder=None):
    """Return the continuous model folder and the kit's fixed-width resistor subcircuits."""
    folder = Path(folder) if folder else spice.model_dir()
    return folder, folder.parent / "rescap" / "sky130_fd_pr__model__res.model.spice"


def read_model(folder=None):
    """Read the resistor's equations and nominal parameters from the kit's continuous models."""
    folder, fixed_path = model_files(folder)
    try:
        parameters = (folder / "parameters_res_nom.spice").read_text()
        fet = (folder / f"parameters_fet_{CORNER}.spice").read_text()
        models = (folder / "models_resistors.spice").read_text()
        fixed = fixed_path.read_text()
    except OSError as failure:
        raise ModelError(f"cannot read the kit's models: {failure}") from None
    body = subcircuit(models, MODEL)

    # Read the effective length and width
    (length_offset,) = search(rf"leff\s*=\s*\{{\s*l\s*-\s*({NUMBER})\s*\}}", body, "effective length")
    (width_offset,) = search(rf"weff\s*=\s*\{{\s*w\s*-\s*({NUMBER})\s*\+\s*2\s*\*\s*sw_polycd\s*\}}", body,
                             "effective width")

    # Read the head and body resistance
    narrowing = rf"weff\s*-\s*({NUMBER})\s*\*\s*max\(\s*({NUMBER})\s*-\s*w\s*,\s*0\s*\)"
    head, crowding, crowding_width, head_width = search(
        rf"rhead0\s*=\s*\{{\s*({NUMBER})\s*/\s*\(\s*{narrowing}\s*\+\s*({NUMBER})\s*\)\s*\}}", body,
        "head resistance")
    body_narrowing = search(
        rf"rbody0\s*=\s*\{{\s*sw_sky130_fd_pr__res_xhigh_po_rs\s*\*\s*leff\s*/\s*\(\s*{narrowing}\s*\)\s*\}}", body,
        "body resistance")
    if body_narrowing != [crowding, crowding_width]:
        raise ModelError("the body and the heads of the kit's model narrow the width differently")
    if not re.search(r"rhead\s*=\s*\{\s*rhead0\s*\*\s*sw_poly_head_res\s*\*", body):
        raise ModelError("the kit's model no longer scales its heads by sw_poly_head_res")

    # Read the temperature coefficients
    body_tc1, body_tc1_sheet, body_tc2, body_tnom = search(
        rf"\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*({NUMBER})\s*-\s*({NUMBER})\s*\*\s*"
        rf"sw_sky130_fd_pr__res_xhigh_po_rs\s*\}}\s*tc2\s*=\s*({NUMBER})\s*tnom\s*=\s*({NUMBER})", body,
        "body temperature coefficients")
    head_tc1, head_tc2, head_tnom = search(
        rf"\.model\s+reshead\s+r\s+tc1\s*=\s*({NUMBER})\s+tc2\s*=\s*({NUMBER})\s+tnom\s*=\s*({NUMBER})", body,
        "head temperature coefficients")

    # Read the fixed-width subcircuits that Magic extracts
    widths = {name: float(width) for name, width in re.findall(
        rf"^\.subckt\s+({MODEL}_\w+)\s[^\n]*\n\s*x\w*\s+\S+\s+\S+\s+\S+\s+{MODEL}\s+l\s*=\s*l\s+w\s*=\s*({NUMBER})",
        fixed, re.M | re.I)}
    if not widths:
        raise ModelError(f"the kit's models hold no fixed-width {MODEL} subcircuits")

    sheet = nominal("sw_sky130_fd_pr__res_xhigh_po_rs", parameters)
    return ModelParameters(
        sheet=sheet, head_factor=nominal("sw_poly_head_res", parameters), polycd=nominal("sw_polycd", fet),
        length_offset=length_offset, width_offset=width_offset, crowding=crowding, crowding_width=crowding_width,
        head=head, head_width=head_width, body_tc1=body_tc1 - body_tc1_sheet * sheet, body_tc2=body_tc2,
        body_tnom=body_tnom, head_tc1=head_tc1, head_tc2=head_tc2, head_tnom=head_tnom, widths=widths,
    )


# Hand calculation

def temperature_factor(tc1, tc2, tnom, temperature):
    delta = temperature - tnom
    return 1 + tc1 * delta + tc2 * delta * delta


def hand_resistance(model, device, l, temperature=TEMPERATURE, body_tc=True):
    """Return the body and one head in ohms from the model's equations at zero bias."""
    if device not in model.widths:
        raise ModelError(f"{device} is none of the kit's fixed-width resistors")
    w = model.widths[device]
    width = w - model.width_offset + 2 * model.polycd - model.crowding * max(model.crowding_width - w, 0)
    length = l - model.length_offset
    if width <= 0 or length <= 0:
        raise ModelError(f"{device} with l = {l} um has no effective body")
    body = model.sheet * length / width
    head = model.head * model.head_factor / (width + model.head_width)
    if body_tc:
        body *= temperature_factor(model.body_tc1, model.body_tc2, model.body_tnom, temperature)
    head *= temperature_factor(model.head_tc1, model.head_tc2, model.head_tnom, temperature)
    return Hand(body, head)
