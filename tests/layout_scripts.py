import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name):
    """A layout script as a module; it puts layout/ on the path for its helpers."""
    spec = importlib.util.spec_from_file_location(f"layout_{name}", ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
