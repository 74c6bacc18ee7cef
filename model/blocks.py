"""Block runs that the model is fitted from: the whole chain's operating point and stages, then the pairs."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from tester import kit  # noqa: E402

BIAS = ("vbn_v", "vbp_v", "vcn_v", "vcp_v", "o1_v")


def deck(path, header, netlist, params=None):
    """A block deck with the corner's header and the cells in front, and params after the deck's own."""
    title, *body = pathlib.Path(path).read_text().splitlines()
    body = [line for line in body if line.strip().lower() != ".end"]
    lines = [title, header.rstrip("\n"), f".include {pathlib.Path(netlist).resolve()}"] + body
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(lines + [".end"]) + "\n"


def sweep(header, netlist, workdir):
    """Run model/stages.sp, then model/pairs.sp at the operating point that the first one found."""
    workdir = pathlib.Path(workdir)
    stages = kit.run(deck(ROOT / "model" / "stages.sp", header, netlist), workdir, name="stages.sp")
    if not re.search(r"^stages done$", stages, re.MULTILINE):
        raise kit.KitError(f"the stages run did not finish; see {workdir / 'stages.log'}")
    point = fit.read_values(stages, list(BIAS))
    params = {f"bias_{name[:-2]}": f"{value:.9g}" for name, value in point.items()}
    pairs = kit.run(deck(ROOT / "model" / "pairs.sp", header, netlist, params), workdir, name="pairs.sp")
    if not re.search(r"^pairs done$", pairs, re.MULTILINE):
        raise kit.KitError(f"the pairs run did not finish; see {workdir / 'pairs.log'}")
