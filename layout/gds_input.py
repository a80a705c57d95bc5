import os
import sys


class InputError(Exception):
    pass


def read_layout(path):
    try:
        import klayout.db as db
    except ImportError:
        raise InputError("the klayout module is missing from %s; run with $PYTHON_EXE" % sys.executable)
    if not os.path.isfile(path):
        raise InputError("no GDS file %s" % path)
    if os.path.getsize(path) == 0:
        raise InputError("GDS file %s is empty" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError("cannot read GDS file %s: %s" % (path, str(error).split(" in Layout.read")[0]))
    return db, layout
