import importlib.util
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
US = 1e-6
VDD = 1.8
VREF = 0.3
LEVEL = 0.3004              # settled reset level: VREF plus offset and injection


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(module, path, capsys):
    """Exit code, figures and printed lines of a post script's main on one file."""
    code = module.main(["--file", str(path)])
    lines = capsys.readouterr().out.splitlines()
    figures = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, lines
