"""Logic bench of the control register"""

import argparse
import os
import pathlib
import random
import re
import subprocess
import sys

RTL = pathlib.Path("rtl/kulta_ctrl.sv")
BENCH = pathlib.Path("rtl/tb/kulta_ctrl_tb.sv")
RESET_TEST = pathlib.Path("rtl/tb/kulta_ctrl_reset_tb.sv")

SHOT_CYCLES = 128
SETTLE_CYCLES = 2048
RESET_GAIN = 0b10
RESET_WALK = 0b000


class Register:
    """Reference model of kulta_ctrl, one call of clock() per rising edge.

    remaining counts the rising edges until the present window ends; the
    register is idle when it is zero. A shot seen while idle wins over a code
    change, and a shot seen in a window is dropped.
    """

    def __init__(self):
        self.gain = None
        self.walk = None
        self.remaining = None
        self.events = {"shot": 0, "settle": 0, "joined": 0, "dropped_shot": 0, "reset": 0}

    def reset(self):
        self.gain = RESET_GAIN
        self.walk = RESET_WALK
        self.remaining = SETTLE_CYCLES
        self.events["reset"] += 1

    @property
    def busy(self):
        return self.remaining > 0

    def outputs(self):
        if self.remaining is None:
            raise ValueError("the model has not been reset")
        return self.gain, self.walk, int(self.busy)

    def _settle(self, gain_in, walk_in):
        self.gain, self.walk = gain_in, walk_in
        self.remaining = SETTLE_CYCLES
        self.events["settle"] += 1

    def clock(self, shot, gain_in, walk_in):
        if self.remaining is None:
            raise ValueError("the model has not been reset")
        changed = (gain_in, walk_in) != (self.gain, self.walk)
        if self.remaining > 1:
            self.remaining -= 1
            if shot:
                self.events["dropped_shot"] += 1
        elif self.remaining == 1:
            if shot:
                self.events["dropped_shot"] += 1
            if changed:
                self._settle(gain_in, walk_in)
                self.events["joined"] += 1
            else:
                self.remaining = 0
        elif shot:
            self.remaining = SHOT_CYCLES
            self.events["shot"] += 1
        elif changed:
            self._settle(gain_in, walk_in)


class Stimulus:
    """Rows of inputs for one run, each checked against the model as it is added."""

    def __init__(self):
        self.model = Register()
        self.rows = []
        self.names = []
        self.gain_in = RESET_GAIN
        self.walk_in = RESET_WALK

    def begin(self, name):
        self.names.append(name)

    def cycle(self, shot=0, rst_n=1):
        if rst_n:
            self.model.clock(shot, self.gain_in, self.walk_in)
        else:
            self.model.reset()
        gain, walk, busy = self.model.outputs()
        self.rows.append((len(self.names) - 1, rst_n, shot, self.gain_in, self.walk_in, gain, walk, busy))

    def idle(self, cycles):
        for _ in range(cycles):
            self.cycle()

    def reset(self, cycles=3):
        for _ in range(cycles):
            self.cycle(rst_n=0)

    def codes(self, gain_in, walk_in):
        self.gain_in, self.walk_in = gain_in, walk_in

    def until_idle(self, limit=3 * SETTLE_CYCLES):
        for _ in range(limit):
            if not self.model.busy:
                return
            self.cycle()
        raise RuntimeError("the model stayed busy")

    def until_remaining(self, remaining):
        while self.model.remaining != remaining:
            if not self.model.busy:
                raise RuntimeError("the window ended first")
            self.cycle()


def directed(stimulus):
    """Append the directed sequences."""
    run = stimulus

    # Reset at the reset code
    run.begin("reset, inputs at the reset code")
    run.codes(RESET_GAIN, RESET_WALK)
    run.reset()
    run.until_idle()
    run.idle(5)

    # Reset with other inputs, copied once the window ends
    run.begin("reset, inputs differ")
    run.codes(0b00, 0b101)
    run.reset()
    run.until_idle()
    run.idle(5)

    # Copy when idle
    run.begin("copy when idle")
    run.codes(0b01, 0b101)
    run.cycle()
    run.until_idle()
    run.codes(0b01, 0b011)
    run.cycle()
    run.until_idle()
    run.idle(3)

    # Shot window
    run.begin("shot window")
    run.cycle(shot=1)
    run.until_idle()
    run.idle(3)

    # Shot held for three windows
    run.begin("shot held")
    for _ in range(3 * SHOT_CYCLES + 10):
        run.cycle(shot=1)
    run.until_idle()
    run.idle(3)

    # Shots in consecutive windows, first idle cycle taken
    run.begin("back-to-back shots")
    run.cycle(shot=1)
    run.until_idle()
    run.cycle(shot=1)
    run.until_idle()
    run.idle(3)

    # Shot and code change in one cycle
    run.begin("shot with code change")
    run.codes(0b10, 0b111)
    run.cycle(shot=1)
    run.until_idle()
    run.idle(3)

    # Code change during a shot window, joined by a settle window
    run.begin("code change in shot window")
    run.cycle(shot=1)
    run.idle(40)
    run.codes(0b00, 0b111)
    run.until_idle()
    run.idle(3)

    # Code change during a settle window, joined by a second one
    run.begin("code change in settle window")
    run.codes(0b01, 0b111)
    run.cycle()
    run.idle(500)
    run.codes(0b01, 0b000)
    run.until_idle()
    run.idle(3)

    # Change and change back inside a window, nothing pending at its end
    run.begin("code restored in window")
    run.cycle(shot=1)
    run.codes(0b11, 0b000)
    run.idle(20)
    run.codes(0b01, 0b000)
    run.until_idle()
    run.idle(3)

    # Code change in the last cycle of each window
    run.begin("code change in last cycle")
    run.cycle(shot=1)
    run.until_remaining(1)
    run.codes(0b00, 0b010)
    run.cycle()
    run.until_remaining(1)
    run.codes(0b10, 0b010)
    run.cycle()
    run.until_idle()
    run.idle(3)

    # Shot during a settle window is dropped
    run.begin("shot in settle window")
    run.codes(0b00, 0b100)
    run.cycle()
    run.idle(100)
    run.cycle(shot=1)
    run.idle(100)
    for _ in range(5):
        run.cycle(shot=1)
    run.until_remaining(1)
    run.cycle(shot=1)
    run.idle(3)
    run.cycle(shot=1)
    run.until_idle()
    run.idle(3)

    # Shot in the last cycle of a settle window with a code pending
    run.begin("shot in last cycle, code pending")
    run.codes(0b01, 0b100)
    run.cycle()
    run.until_remaining(1)
    run.codes(0b10, 0b100)
    run.cycle(shot=1)
    run.until_idle()
    run.idle(3)

    # Reset inside a shot window
    run.begin("reset in shot window")
    run.cycle(shot=1)
    run.idle(30)
    run.reset(1)
    run.until_idle()
    run.idle(3)


def randomised(stimulus, seed, cycles):
    """Append a seeded random sequence; some events are aimed at window ends."""
    generator = random.Random(seed)
    run = stimulus
    run.begin(f"random, seed {seed}")
    run.reset(2)
    stop = len(run.rows) + cycles
    while len(run.rows) < stop:
        remaining = run.model.remaining
        aimed = remaining in (0, 1, 2) and generator.random() < 0.3
        if generator.random() < (0.05 if aimed else 0.0002):
            run.codes(generator.randrange(4), generator.randrange(8))
        shot = int(generator.random() < (0.3 if aimed else 0.01))
        if generator.random() < 0.00005:
            run.reset(generator.randint(1, 3))
        else:
            run.cycle(shot=shot)


def write_vectors(rows, path):
    with open(path, "w") as vectors:
        for row in rows:
            vectors.write(" ".join(str(value) for value in row) + "\n")


def figure_line(text, name):
    """The one integer that a simulation printed as NAME = N."""
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"expected one line '{name} = N' in the simulation output, found {len(found)}")
    try:
        return int(found[0])
    except ValueError:
        raise SystemExit(f"unparsed line '{name} = {found[0]}'") from None


def synthesise(folder):
    """Generic gates of the register from Yosys, for the reset test."""
    gates = folder / "kulta_ctrl_gates.v"
    script = f"read_verilog -sv {RTL}; synth -top kulta_ctrl; dffunmap; write_verilog -noattr {gates}"
    ran = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-p", script], capture_output=True, text=True)
    if ran.returncode != 0 or not gates.is_file():
        sys.stdout.write(ran.stdout + ran.stderr)
        raise SystemExit("yosys failed to synthesise kulta_ctrl")
    return gates


def simulate(sources, top, folder, plusargs=(), log=None):
    image = folder / f"{log or top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.stdout.write(compiled.stdout + compiled.stderr)
        raise SystemExit(f"iverilog failed on {top}")
    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    (folder / f"{log or top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        sys.stdout.write(ran.stdout + ran.stderr)
        raise SystemExit(f"vvp failed on {top} with status {ran.returncode}")
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--seed", type=int, default=20261221)
    parser.add_argument("--cycles", type=int, default=60000)
    parser.add_argument("--check", action="store_true", help="exit 1 unless both figures are zero")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)

    # Build the vectors from the model
    stimulus = Stimulus()
    directed(stimulus)
    randomised(stimulus, arguments.seed, arguments.cycles)
    vectors = folder / "kulta_ctrl.vectors"
    write_vectors(stimulus.rows, vectors)
    print(f"{len(stimulus.rows)} cycles in {len(stimulus.names)} sequences, random seed {arguments.seed}")
    for index, name in enumerate(stimulus.names):
        print(f"sequence {index}: {name}")
    events = ", ".join(f"{name} {count}" for name, count in stimulus.model.events.items())
    print(f"model events: {events}")

    # Run the bench against the model
    print("running the self-checking bench in Icarus")
    output = simulate([RTL, BENCH], "kulta_ctrl_tb", folder, [f"+vectors={vectors.resolve()}"])
    checked = figure_line(output, "checked")
    failures = figure_line(output, "failures")
    for line in output.splitlines():
        if line.startswith(("mismatch", "sequence")):
            print(line)
    if checked != len(stimulus.rows):
        raise SystemExit(f"the bench checked {checked} of {len(stimulus.rows)} cycles")

    # Run the reset test on the RTL and on its gates
    # The gates matter because an if on an unknown takes the else branch in
    # the RTL, which hides a register left out of the reset.
    gates = synthesise(folder)
    unknown = 0
    for name, source in (("RTL", RTL), ("gates", gates)):
        print(f"running the reset test on the {name} in Icarus")
        output = simulate([source, RESET_TEST], "kulta_ctrl_reset_tb", folder, log=f"reset_{name.lower()}")
        samples = figure_line(output, "samples")
        found = figure_line(output, "unknown_outputs")
        if samples == 0:
            raise SystemExit("the reset test sampled no outputs")
        print(f"{name}: {found} unknown output bits in {samples} samples")
        unknown += found

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    if arguments.check and (failures or unknown):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
