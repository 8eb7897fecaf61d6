# ---------------------------------------------------------------------------
# test_makefile.py: the interpreter that make picks for the venv
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

MAKE = shutil.which("make") or "make"


def stub_folder(folder, names):
    """A PATH folder whose python3 reports 3.13 and whose python3.11, where
    named, is this interpreter."""
    folder.mkdir()
    other = folder / "python3"
    other.write_text("#!/bin/sh\necho 'Python 3.13.5'\n")
    other.chmod(0o755)
    if "python3.11" in names:
        (folder / "python3.11").symlink_to(sys.executable)
    return folder


def venv_commands(root, folder, *arguments):
    done = subprocess.run([MAKE, "-n", "-B", "--no-print-directory", "-C", str(root), "venv", *arguments], capture_output=True, text=True,
                          env={**os.environ, "PATH": str(folder)})
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def test_python3_11_is_taken_where_python3_is_another_version(root, tmp_path):
    lines = venv_commands(root, stub_folder(tmp_path / "bin", {"python3.11"}))
    assert lines[0].startswith("python3.11 -c "), lines[0]
    assert "Python 3.11 is needed" in lines[0]
    assert lines[1] == "python3.11 -m venv .venv"


def test_python3_is_taken_where_there_is_no_python3_11(root, tmp_path):
    lines = venv_commands(root, stub_folder(tmp_path / "bin", set()))
    assert lines[1] == "python3 -m venv .venv"


def test_python_overrides_the_choice(root, tmp_path):
    lines = venv_commands(root, stub_folder(tmp_path / "bin", {"python3.11"}), "PYTHON=venvs/other/bin/python")
    assert lines[1] == "venvs/other/bin/python -m venv .venv"
