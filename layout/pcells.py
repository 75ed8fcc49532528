import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "layout" / "pcells"

# KLAYOUT SIDE
# Runs under $PYTHON_EXE, which has the klayout module that the kit's PCell library needs.
MAKER = r"""
import json, os, sys
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import pya
import sg13g2_pycell_lib
kind, params, name, path = json.loads(sys.argv[1])
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(name)
device = layout.create_cell(kind, "SG13_dev", params)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(path, options)
"""


def pcell(kind, name=None, **params):
    """Return a gdstk cell holding one kit PCell, flattened, with its origin kept."""
    text = json.dumps([kind, params], sort_keys=True)
    digest = hashlib.sha1(text.encode()).hexdigest()[:10]
    name = name or f"{kind}_{digest}"
    CACHE.mkdir(parents=True, exist_ok=True)
    path = CACHE / f"{kind}_{digest}.gds"
    if not path.exists():
        python = os.environ.get("PYTHON_EXE", "python3")
        argument = json.dumps([kind, params, "pcell", str(path)])
        result = subprocess.run([python, "-c", MAKER, argument], capture_output=True, text=True)
        if result.returncode != 0 or not path.exists():
            sys.stderr.write(result.stdout + result.stderr)
            raise RuntimeError(f"KLayout could not make the {kind} PCell {params}")
    source = gdstk.read_gds(str(path))
    cell = next(c for c in source.cells if c.name == "pcell")
    cell.name = name
    return cell
