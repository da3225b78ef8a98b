"""ngspice runs of the command benches and the figures they print."""
import re
import subprocess


def figures(text):
    """Every 'name = number' line of an ngspice output."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def start(deck, folder, name):
    """ngspice on the deck, its output going to files, so that a long run never fills a pipe."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with open(folder / f"{name}.out", "w") as stdout, open(folder / f"{name}.err", "w") as stderr:
        return subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=stdout, stderr=stderr)


def collect(process, folder, name):
    """Wait for the run and keep its output as NAME.log; returns its standard output and the whole log."""
    process.wait()
    stdout = (folder / f"{name}.out").read_text(errors="replace")
    output = stdout + (folder / f"{name}.err").read_text(errors="replace")
    (folder / f"{name}.out").unlink()
    (folder / f"{name}.err").unlink()
    (folder / f"{name}.log").write_text(output)
    return stdout, output
