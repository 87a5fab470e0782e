"""Study scripts as modules"""

import importlib.util


def load(path, name):
    """Import a study script that is not part of the package, under a name of its own."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
