"""ngspice runs for the command benches, and the netlist pieces they need."""

import re
import resource
import subprocess
from pathlib import Path

INLINE_COMMENT = re.compile(r"\s[$;]")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S.*?)\s*$")
ERROR = re.compile(r"^\s*(error|Error|ERROR)\b|fatal|no such vector|could not find|cannot recover|timestep too small",
                   re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def figure_lines(text):
    """Every "name = value" line of a log, in order, as (name, words of the value).

    Names may carry a bench prefix (vco.f_low_ghz). A line with anything before
    the name, or with no value after the equals sign, is not a figure.
    """
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), match.group(2).split()))
    return found


def figure_number(name, words):
    """The single number of a figure line; ValueError for anything else."""
    if len(words) != 1:
        raise ValueError(f"{name} has {len(words)} values, not one: {' '.join(words)}")
    try:
        return float(words[0])
    except ValueError:
        raise ValueError(f"{name} is not a number: {words[0]}") from None


def subcircuits(text):
    """Each .subckt block of a netlist, by name, with its own lines."""
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            if current:
                current[1].append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise SimulationError(f"nested .subckt {words[1]} inside {current[0]}")
            current = (words[1], [line])
        elif keyword == ".ends":
            if not current:
                raise SimulationError(f".ends without .subckt: {line}")
            current[1].append(line)
            if current[0] in cells:
                raise SimulationError(f".subckt {current[0]} is defined twice")
            cells[current[0]] = "\n".join(current[1])
            current = None
        elif current:
            current[1].append(line)
    if current:
        raise SimulationError(f".subckt {current[0]} has no .ends")
    return cells



def statements(text):
    """The lines of a netlist with comments dropped and continuation lines joined."""
    joined = []
    for line in text.splitlines():
        stripped = INLINE_COMMENT.split(line)[0].strip()
        if not stripped or stripped.startswith(("*", "$", ";")):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise SimulationError(f"continuation with nothing to continue: {line}")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def device_lines(cell_text):
    """Instances of a subcircuit as (name, nodes, model, parameters); continuation lines joined."""
    joined = statements("\n".join(cell_text.splitlines()[1:-1]))
    devices = []
    for line in joined:
        words = line.split()
        if not words[0].lower().startswith("x"):
            raise SimulationError(f"only kit subcircuit instances are expected here: {line}")
        positional = [w for w in words[1:] if "=" not in w]
        params = " ".join(w for w in words[1:] if "=" in w)
        devices.append((words[0], positional[:-1], positional[-1], params))
    return devices


class Session:
    """ngspice in pipe mode, for runs that stop, get judged and resume."""

    def __init__(self, folder, deck_path, owner):
        self.owner = owner
        self.process = subprocess.Popen(["ngspice", "-p", deck_path.name], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.log = open(folder / (deck_path.stem + ".log"), "w")

    def command(self, commands):
        marker = "__sacpll_done__"
        self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            raise SimulationError(f"ngspice ended during: {'; '.join(commands)}")
        bad = [line for line in output if ERROR.search(line)]
        if bad:
            raise SimulationError(f"ngspice: {bad[0].strip()}")
        return output

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.close()
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()
        if self.process.returncode not in (0, None):
            raise SimulationError(f"ngspice exited with {self.process.returncode}")


class Ngspice:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    @property
    def cpu_seconds(self):
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def run(self, deck, name):
        path = self.folder / f"{name}.sp"
        path.write_text(deck + "\n")
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                              capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise SimulationError(f"ngspice exited with {done.returncode} on {name}")
        bad = [line for line in (done.stdout + done.stderr).splitlines() if ERROR.search(line)]
        if bad:
            raise SimulationError(f"{name}: {bad[0].strip()}")
        return done.stdout

    def interactive(self, deck, name):
        path = self.folder / f"{name}.sp"
        path.write_text(deck + "\n")
        return Session(self.folder, path, self)

    @staticmethod
    def figures(output):
        return dict(figure_lines(output))

    def figure_values(self, output, name, count):
        words = self.figures(output).get(name)
        if words is None:
            raise SimulationError(f"ngspice printed no {name}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{name} is not a number: {' '.join(words)}")
        if len(values) != count:
            raise SimulationError(f"{name} has {len(values)} values, not {count}")
        return values

    def figure(self, output, name):
        return self.figure_values(output, name, 1)[0]

    def figure_pair(self, output, name):
        return tuple(self.figure_values(output, name, 2))
