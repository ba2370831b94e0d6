"""Layout generators"""
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .. import design as design_module

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

# Cells that have a generator, each a KLayout script beside this file
CELLS = ("balun_core", "balun_lna")

# GDS attribute of a matched unit's instance, valued "GROUP SIDE" (GDS keeps numbered attributes only)
GROUP_PROPERTY = 41

# Layers of IHP SG13G2 as (number, datatype), named as in the kit's layer properties
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topmetal1": (126, 0), "topvia1": (125, 0), "topvia2": (133, 0), "topmetal2": (134, 0), "mim": (36, 0),
    "vmim": (129, 0),
}
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2")

# Add the pin and text purposes of each metal on its own number, such as "metal1.pin" and "metal1.text"
PURPOSES = {"pin": 2, "text": 25}
LAYERS.update({f"{metal}.{purpose}": (LAYERS[metal][0], datatype)
               for metal in METALS for purpose, datatype in PURPOSES.items()})


class LayoutError(RuntimeError):
    pass


def kit_folder():
    """The KLayout folder of IHP SG13G2 under $PDK_ROOT (default /opt/pdk), or raise LayoutError"""
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not (folder / "tech" / "sg13g2.lyt").is_file():
        raise LayoutError(f"{folder}: no KLayout technology of ihp-sg13g2 there")
    return folder


def build(design_path, out_folder, cells=CELLS):
    """Draw the generated cells of a design point, in the order of CELLS; return the GDS paths written

    balun_lna places the balun_core that the same folder holds, so it is drawn after it.
    """
    design_path = Path(design_path).resolve()
    design_module.load(design_path)
    klayout = shutil.which("klayout")
    if klayout is None:
        raise LayoutError("klayout is not on PATH; the layout can't be drawn")
    environment = dict(os.environ, KLAYOUT_PATH=str(kit_folder()))
    out_folder = Path(out_folder).resolve()
    out_folder.mkdir(parents=True, exist_ok=True)

    written = []
    for cell in [cell for cell in CELLS if cell in cells]:
        # Remove the old GDS first, so that a run that writes nothing can't pass on a stale file
        path = out_folder / f"{cell}.gds"
        path.unlink(missing_ok=True)
        command = [klayout, "-zz", "-r", str(HERE / f"{cell}.py"),
                   "-rd", f"design={design_path}", "-rd", f"out={path}", "-rd", f"root={ROOT}"]

        # Give each run its own temporary folder, since the kit's PCell library writes and deletes
        # files of fixed names there, which breaks runs at once that share one
        with tempfile.TemporaryDirectory(prefix="astavi_klayout_") as scratch:
            result = subprocess.run(command, env=dict(environment, TMPDIR=scratch, TMP=scratch, TEMP=scratch),
                                    capture_output=True, text=True)
        for line in result.stdout.splitlines():
            print(f"  {line}")
        if result.returncode != 0:
            detail = (result.stderr.strip() or result.stdout.strip())[-2000:]
            raise LayoutError(f"klayout failed on {cell} (exit {result.returncode}):\n{detail}")
        if not path.is_file() or path.stat().st_size == 0:
            raise LayoutError(f"klayout wrote no GDS for {cell} at {path}")
        written.append(path)
    return written
