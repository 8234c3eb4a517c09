import sys

import klayout.db as db

from . import kit

KIT_LIBRARY = "SG13_dev"


def kit_library():
    library = db.Library.library_by_name(KIT_LIBRARY)
    if library is None:
        python = kit.kit_root() / "libs.tech" / "klayout" / "python"
        for path in (python / "pycell4klayout-api" / "source" / "python", python):
            if str(path) not in sys.path:
                sys.path.insert(0, str(path))
        # The kit's loader warns a dozen times that psutil is missing, which only its #ifdef switches use,
        # so its log is quiet while it loads. Importing the package registers the library with KLayout.
        import pya
        verbosity = pya.Logger.verbosity
        pya.Logger.set_verbosity(-1)
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            pya.Logger.set_verbosity(verbosity)
        library = db.Library.library_by_name(KIT_LIBRARY)
    if library is None:
        raise kit.KitError(f"kit: the PCell library {KIT_LIBRARY} did not load")
    return library


def kit_pcell(layout, name, parameters):
    library = kit_library()
    if library.layout().pcell_declaration(name) is None:
        raise kit.KitError(f"kit: the PCell library {KIT_LIBRARY} has no {name}")
    return layout.create_cell(name, KIT_LIBRARY, parameters)


def number_text(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")
