import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load_script(name, folder="scripts"):
    spec = importlib.util.spec_from_file_location(name, ROOT / folder / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_main(main, argv, capsys):
    code = main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def parse_figures(out):
    lines = [line.split("=") for line in out.splitlines() if "=" in line]
    return {name.strip(): float(value) for name, value in lines}


def assert_fails(result, message):
    code, out, err = result
    assert code != 0
    assert "=" not in out
    assert message in err


def edit_line(name, number, old, new):
    """A case edit that replaces old by new on one line of a file in the case folder."""
    def edit(folder):
        lines = (folder / name).read_text().splitlines()
        assert old in lines[number]
        lines[number] = lines[number].replace(old, new, 1)
        (folder / name).write_text("\n".join(lines) + "\n")
    return edit


def edited_case(source, folder, edits=()):
    """A copy of a case file in folder, with each (old, new) replaced once."""
    text = source.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new, 1)
    path = folder / source.name
    path.write_text(text)
    return path
