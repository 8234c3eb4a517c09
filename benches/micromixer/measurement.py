import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MEASUREMENT = "pismo.measure.twotone"


def load():
    if MEASUREMENT in sys.modules:
        return sys.modules[MEASUREMENT]

    # Load the module by its path, because pismo/__init__.py imports the layout generators and
    # with them klayout, which the python3 that signoff runs post scripts with does not have.
    spec = importlib.util.spec_from_file_location(MEASUREMENT, ROOT / "pismo" / "measure" / "twotone.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[MEASUREMENT] = module
    spec.loader.exec_module(module)
    return module
