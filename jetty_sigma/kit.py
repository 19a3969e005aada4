import functools
import os
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


class KitError(RuntimeError):
    pass


class Corner:
    name = "typ_1p20V_25C"
    section = "mos_tt"
    mismatch_section = "mos_tt_mismatch"
    vdd = 1.2
    temp = 25.0


def polarity(device):
    if device == "sg13_lv_nmos":
        return 1
    if device == "sg13_lv_pmos":
        return -1
    raise KitError(f"unknown device {device}: the kit's low-voltage devices are {', '.join(DEVICES)}")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: the IHP SG13G2 PDK must be installed as $PDK_ROOT/ihp-sg13g2")
    kit = Path(root) / KIT
    if not (kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        raise KitError(f"no IHP SG13G2 PDK in {kit}: libs.tech/ngspice/models/cornerMOSlv.lib is missing")
    return Path(root)


def kit_dir():
    return pdk_root() / KIT


def models_dir():
    return kit_dir() / "libs.tech" / "ngspice" / "models"


def mos_lib():
    return models_dir() / "cornerMOSlv.lib"


def kit_spiceinit():
    path = kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"the kit's ngspice start-up file {path} is missing")
    return path


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise KitError("ngspice is not on PATH: ngspice 45 is needed")
    return path


@functools.cache
def ngspice_version():
    out = subprocess.run([ngspice(), "-v"], capture_output=True, text=True, timeout=60)
    if out.returncode != 0 or "ngspice" not in out.stdout:
        raise KitError(f"ngspice -v failed: {out.stdout}{out.stderr}")
    return out.stdout


def environment():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = KIT
    env["OMP_NUM_THREADS"] = "1"
    return env


def check():
    pdk_root()
    kit_spiceinit()
    ngspice_version()


def stdcell_spice():
    path = kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise KitError(f"the kit's cell netlist {path} is missing")
    return path


def mismatch_parameters():
    path = models_dir() / "sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise KitError(f"the kit's mismatch parameter file {path} is missing")
    return path


def stdcell_liberty(corner=Corner.name):
    path = kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"
    if not path.is_file():
        raise KitError(f"the kit's cell library {path} is missing")
    return path
