import re
import subprocess

import pytest

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# editing a copy of a deck

def substitute(text, pattern, replacement, count, name):
    text, found = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if found != count:
        pytest.fail(f"expected {count} line(s) matching {pattern!r} in {name}, found {found}")
    return text


def replace_line(text, pattern, replacement, name, count=1):
    return substitute(text, rf"^{pattern}$", replacement, count, name)


def require_line(text, pattern, name):
    replace_line(text, pattern, r"\g<0>", name)


def with_stub(text, stub, params):
    title, rest = text.split("\n", 1)
    values = " ".join(f"{name}={value!r}" for name, value in params.items())
    return f"{title}\n{stub}\n.param {values}\n{rest}"


# running ngspice

def write_spiceinit(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")


def run_ngspice(deck, timeout):
    return subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                          timeout=timeout)


# reading the printed figures

def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def parse_unique_figures(text):
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, flags=re.MULTILINE):
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return figures
