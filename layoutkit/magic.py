# ----------------------------------------------------------------------------
# magic.py  Device cells from Magic's sky130 generators
# ----------------------------------------------------------------------------

import hashlib
import json
import os
import shutil
import subprocess
from pathlib import Path

from layoutkit import tech

MAGIC = os.environ.get("MAGIC", "magic")
TIMEOUT = 300


class MagicError(RuntimeError):
    """Magic failed or left no output."""


def build_dir():
    return Path(os.environ.get("LAYOUTKIT_BUILD", "build")) / "magic"


# ---- Batch run --------------------------------------------------------------

def run(script, folder, outputs):
    """Run a Tcl script in its own folder and return the paths it must leave."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    # Any Tcl error is caught and printed with a marker, because Magic in
    # batch goes on and exits 0 after a failed command.
    wrapped = (
        "if {[catch {\n" + script + "\n} message]} {\n"
        "  puts stdout \"LAYOUTKIT-ERROR: $message\"\n"
        "}\nquit -noprompt\n"
    )
    (folder / "run.tcl").write_text(wrapped)
    command = [MAGIC, "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()), "run.tcl"]
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise MagicError(f"Magic not found: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"Magic timed out after {TIMEOUT} s in {folder}") from error
    log = done.stdout + done.stderr
    (folder / "run.out").write_text(log)

    errors = [line for line in log.splitlines() if line.startswith("LAYOUTKIT-ERROR")]
    if done.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {done.returncode}"
        raise MagicError(f"Magic failed in {folder}: {detail}")
    paths = [folder / name for name in outputs]
    missing = [str(path) for path in paths if not path.is_file() or path.stat().st_size == 0]
    if missing:
        raise MagicError(f"Magic left no output {', '.join(missing)}")
    return paths


# ---- Devices ----------------------------------------------------------------

def device_key(model, params):
    text = json.dumps({"model": model, **params}, sort_keys=True)
    return hashlib.sha1(text.encode()).hexdigest()[:10]


def device_name(model, params):
    return f"{model}_{device_key(model, params)}"


def device(model, **params):
    """GDS of one device drawn by the kit's generator, cached by its parameters."""
    return _generate(tech.model_name(model), params)


# ---- Resistors --------------------------------------------------------------

# The kit has one high-resistance poly generator for each drawn width (um).
HIGH_PO = {
    0.35: "res_high_po_0p35",
    0.69: "res_high_po_0p69",
    1.41: "res_high_po_1p41",
    2.85: "res_high_po_2p85",
    5.73: "res_high_po_5p73",
}
RESISTORS = {"res_high_po": HIGH_PO}


def resistor_generator(model, w):
    """Name of the kit's generator that draws a resistor of this model and width."""
    model = model.lower().removeprefix("sky130_fd_pr__")
    if model not in RESISTORS:
        raise tech.LayoutError(f"resistor model {model!r} is not one the library draws")
    widths = RESISTORS[model]
    for width, generator in widths.items():
        if abs(w - width) < 1e-6:
            return generator
    choices = ", ".join(f"{width:g}" for width in widths)
    raise tech.LayoutError(f"{model} width {w} um is not one of the kit's widths ({choices} um)")


def resistor(model, w, **params):
    """GDS of one resistor drawn by the kit's generator, cached by its parameters."""
    return _generate(resistor_generator(model, w), {"w": w, **params})


# ---- Capacitors -------------------------------------------------------------

def capacitor(model, w, l):
    """GDS of one MIM capacitor drawn by the kit's generator, cached by its size."""
    model = model.lower().removeprefix("sky130_fd_pr__")
    if model not in tech.MIM:
        raise tech.LayoutError(f"capacitor model {model!r} is not one the library draws")
    return _generate(model, {"w": w, "l": l})


# ---- Generation -------------------------------------------------------------

def _generate(model, params):
    name = device_name(model, params)
    folder = build_dir() / name
    gds = folder / f"{name}.gds"
    if gds.is_file() and (folder / "params.json").is_file():
        return gds

    lines = [f"set params [sky130::sky130_fd_pr__{model}_defaults]"]
    for key, value in params.items():
        lines.append(f"dict set params {key} {value}")
    lines += [
        f"load {name} -silent",
        "box values 0 0 0 0",
        f"sky130::sky130_fd_pr__{model}_draw $params",
        f"save {name}",
        f"gds write {name}.gds",
    ]
    if folder.exists():
        shutil.rmtree(folder)
    run("\n".join(lines), folder, [f"{name}.gds"])
    (folder / "params.json").write_text(json.dumps({"model": model, **params}, sort_keys=True))
    return gds
