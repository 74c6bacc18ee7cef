"""SKY130 model headers and ngspice runs for the project's own scripts."""

import os
import pathlib
import subprocess
import tomllib

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "high", "low")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
"""


ROOT = pathlib.Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "signoff"
LIMITS = SIGNOFF / "rutlev.limits.toml"
CONFIG = SIGNOFF / "rutlev.toml"

# the drawn input stage as `signoff extract` writes it (make extract)
EXTRACTED = ROOT / "build" / "extracted" / "rutlev_input.spice"
VIEW = "rutlev_input extracted from its layout, other blocks schematic with wire loads"


class KitError(RuntimeError):
    pass


def corner(name):
    """One corner of the locked limits or of the project's configuration, with its conditions and params."""
    for path in (LIMITS, CONFIG):
        for entry in tomllib.loads(path.read_text()).get("corner", []):
            if entry["name"] == name:
                return entry
    raise KitError(f"no corner {name!r} in {LIMITS.name} or {CONFIG.name}")


def corner_header(name):
    """Model and condition lines for a named corner of the limits or the configuration."""
    entry = corner(name)
    return header(entry["process"], entry.get("res", "typical"), entry.get("cap", "typical"),
                  entry["temp"], entry["vdd"])


def combined_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = pathlib.Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    if not path.is_dir():
        raise KitError(f"no SKY130 combined models at {path}")
    return path


def header(process="tt", res="typical", cap="typical", temp=27.0, vdd=3.3):
    """Model and condition lines for one corner, as the kit's combined library assembles it."""
    if process not in PROCESSES:
        raise KitError(f"unknown process corner {process!r}; use one of {', '.join(PROCESSES)}")
    for name, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise KitError(f"unknown {name} corner {value!r}; use one of {', '.join(PASSIVES)}")
    if (res == "typical") != (cap == "typical"):
        raise KitError("the kit has res and cap corners only as typical pairs or high/low pairs")
    kit = combined_dir()
    rescap = "res_typical__cap_typical" if res == "typical" else f"res_{res}__cap_{cap}"
    resfile = "nom" if res == "typical" else res
    capfile = "nom" if cap == "typical" else cap
    lines = [
        f"* {process}, res {res}, cap {cap}, {temp} C, {vdd} V",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{resfile}.spice",
        f".include {kit}/continuous/parameters_cap_{capfile}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {kit}/continuous/models_{part}.spice")
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/{rescap}.spice",
        f".include {kit}/rescap/{rescap}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    for path in lines:
        if path.startswith(".include ") and not pathlib.Path(path.split(" ", 1)[1]).is_file():
            raise KitError(f"missing model file {path.split(' ', 1)[1]}")
    return "\n".join(lines) + "\n"


def run(deck, workdir, name="run.sp", timeout=1800):
    """Run one deck in batch mode and return its output; any ngspice error raises."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / name).write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=workdir, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise KitError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise KitError(f"ngspice did not finish {name} in {timeout} s") from error
    output = done.stdout + done.stderr
    (workdir / (pathlib.Path(name).stem + ".log")).write_text(output)
    if done.returncode != 0:
        raise KitError(f"ngspice exited with {done.returncode} on {name}; see {workdir}")
    # errors inside .control leave the exit code at 0; failed measures are the caller's to judge
    for line in output.splitlines():
        text = line.strip().lower()
        if text.startswith("error") and "measure" not in text:
            raise KitError(f"ngspice error in {name}: {line.strip()}; see {workdir}")
    return output


def bench(deck_path, header_text, params=None, replace=None):
    """A sign-off bench deck made runnable on its own: header first, includes made absolute.

    replace maps an include as written in the deck (../circuits/rutlev.sp) to another file,
    so that a test can put a stand-in with known answers in place of the circuit.
    """
    deck_path = pathlib.Path(deck_path).resolve()
    if not deck_path.is_file():
        raise KitError(f"no bench deck at {deck_path}")
    replace = dict(replace or {})
    title, *body = deck_path.read_text().splitlines()
    lines = [title, header_text.rstrip("\n")]
    # the last .param wins, so the run's supply and parameters follow the deck's own defaults
    conditions = [line for line in header_text.splitlines() if line.lower().startswith(".param vdd")]
    conditions += [f".param {name}={value}" for name, value in (params or {}).items()]
    for line in body:
        if line.strip().lower() == ".end":
            continue
        if line.lower().startswith(".include "):
            target = line.split(None, 1)[1].strip().strip('"')
            if target in replace:
                line = f".include {pathlib.Path(replace.pop(target)).resolve()}"
            else:
                line = f".include {(deck_path.parent / target).resolve()}"
        lines.append(line)
    if replace:
        raise KitError(f"{deck_path.name} has no include of {', '.join(replace)}")
    lines += conditions + [".end"]
    return "\n".join(lines) + "\n"


def extracted():
    """The extracted input stage; its schematic has no wire loads, so it is never simulated in its place."""
    if not EXTRACTED.is_file():
        raise KitError(f"no extracted input stage at {EXTRACTED}; run make extract")
    return EXTRACTED


def parent():
    """The rutlev subcircuit that joins the blocks, without the includes of its blocks."""
    top = (ROOT / "circuits" / "rutlev.sp").read_text().splitlines()
    return [line for line in top if not line.lower().startswith(".include")]


def circuit(folder):
    """The whole buffer with the extracted input stage, written to folder; returns its path."""
    lines = ["* rutlev, " + VIEW]
    lines += [f".include {ROOT / 'circuits' / f'rutlev_{block}.sp'}" for block in ("bias", "sum", "out")]
    lines.append(f".include {extracted()}")
    lines += parent()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "rutlev_extracted.sp"
    path.write_text("\n".join(lines) + "\n")
    return path
