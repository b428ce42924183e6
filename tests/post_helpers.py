import importlib.util
import subprocess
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


def spoil(path, kind, column):
    """Turn a good waveform file into a missing, empty, garbled or NaN one."""
    if kind == "missing":
        path.unlink()
    elif kind == "empty":
        path.write_text("")
    else:
        lines = path.read_text().splitlines()
        fields = lines[100].split()
        fields[column] = "nan"
        lines[100] = {"garbled": "1e-9 0.3 oops", "nan": " ".join(fields)}[kind]
        path.write_text("\n".join(lines) + "\n")
    return path


def fails(script, path):
    """True when a post script exits nonzero with one line on stderr and nothing on stdout."""
    done = subprocess.run([sys.executable, str(BENCHES / f"{script}.py"), "--file", str(path)],
                          capture_output=True, text=True, timeout=30)
    return done.returncode != 0 and done.stdout == "" and len(done.stderr.strip().splitlines()) == 1


def ngspice(text, folder):
    """Run a deck in batch mode in its own folder and return what it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-500:]
    return done.stdout
