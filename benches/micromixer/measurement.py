import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def load(name="twotone"):
    qualified = f"pismo.measure.{name}"
    if qualified in sys.modules:
        return sys.modules[qualified]

    # Load the module by its path, because pismo/__init__.py imports the layout generators and
    # with them klayout, which the python3 that signoff runs post scripts with does not have.
    spec = importlib.util.spec_from_file_location(qualified, ROOT / "pismo" / "measure" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[qualified] = module
    spec.loader.exec_module(module)
    return module
