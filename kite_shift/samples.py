import argparse
import concurrent.futures
import math
import re
import shutil
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from kite_shift import corners
from kite_shift.corners import cores

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "samples"
KIT = corners.KIT
MODELS = Path("libs.tech") / "ngspice" / "models"
LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib")

# the token that a deck template carries where its sample's seed goes
SEED = "@seed@"
SEED_OPTION = re.compile(r"^\s*\.options?\b.*\bseed\s*=\s*(\S+)", re.I | re.M)

# seeds run from the base seed upwards, one a sample
BASE_SEED = 91001

# ngspice 45 ignores itl5 and has no step limit for a whole transient in batch mode, so each deck bounds
# its own work by a fixed number of analyses, and ngspice ends a transient that stalls with "timestep
# too small". The time-out only catches a process that hangs, and fails its sample.
HANG_SECONDS = 1800

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
TROUBLE = re.compile(r"\berror\b|\bfailed\b|\baborted\b|too small", re.IGNORECASE)

# ngspice tries the next way to the operating point after these, and a failure of the last one aborts
STEPPING = re.compile(r"^Warning: (dynamic gmin|true gmin|gmin|source) stepping failed$", re.IGNORECASE)


class SampleError(ValueError):
    pass


@dataclass(frozen=True)
class Sample:
    index: int
    seed: int
    figures: dict = field(default_factory=dict)
    failure: str = ""
    seconds: float = 0.0

    @property
    def failed(self):
        return bool(self.failure)


def seed_of(index, base=BASE_SEED):
    if isinstance(index, bool) or not isinstance(index, int) or index < 0:
        raise SampleError(f"sample index {index!r} is not a whole number from 0")
    return base + index


def corner_libraries(process, pdk_root, mismatch=False):
    # the kit switches mismatch on by section, mos_tt_mismatch beside mos_tt and so on
    if process not in corners.PROCESSES:
        raise SampleError(f"process {process!r} is not one of {', '.join(corners.PROCESSES)}")
    section = f"mos_{process}_mismatch" if mismatch else f"mos_{process}"
    lines = []
    for name in LIBRARIES:
        path = Path(pdk_root) / KIT / MODELS / name
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise SampleError(f"{path}: no such corner library") from None
        if not re.search(rf"^\.lib\s+{section}\s*$", text, re.I | re.M):
            raise SampleError(f"{path}: no section {section}")
        lines.append(f".lib {path} {section}")
    return lines


def mismatch_libraries(process, pdk_root):
    return corner_libraries(process, pdk_root, mismatch=True)


def deck_for(template, seed):
    text = template(seed) if callable(template) else template.replace(SEED, str(seed))
    found = SEED_OPTION.findall(text)
    if found != [str(seed)]:
        raise SampleError(f"the deck of seed {seed} holds the seed options {found}, not one .option seed={seed}; "
                          "without it ngspice draws new mismatch at every reset and alterparam")
    return text


def parse(text, names, where):
    for line in text.splitlines():
        if TROUBLE.search(line) and not STEPPING.match(line.strip()):
            raise SampleError(f"{where}: ngspice says {line.strip()!r}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise SampleError(f"{where}: {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise SampleError(f"{where}: {name} is {value!r}, not a number") from None
        if not math.isfinite(number):
            raise SampleError(f"{where}: {name} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SampleError(f"{where}: no {', '.join(missing)}")
    return found


def run_deck(text, names, folder, hang_seconds=HANG_SECONDS):
    env = corners.environment()
    spiceinit = Path(env["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SampleError(f"{spiceinit}: no such file, check PDK_ROOT")
    if not shutil.which("ngspice", path=env.get("PATH")):
        raise SampleError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # one thread a process, whatever the deck sets up
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    start = time.monotonic()
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, timeout=hang_seconds)
    except subprocess.TimeoutExpired:
        raise SampleError(f"{folder}: ngspice hung for {hang_seconds} s") from None
    seconds = time.monotonic() - start
    (folder / "ngspice.log").write_text(run.stdout)
    found = parse(run.stdout, names, str(folder))
    if run.returncode != 0:
        raise SampleError(f"{folder}: ngspice exited with {run.returncode}")
    return found, seconds


def run_sample(template, names, index, work, base=BASE_SEED):
    seed = seed_of(index, base)
    try:
        text = deck_for(template, seed)
        figures, seconds = run_deck(text, names, Path(work) / f"sample_{index:04d}")
    except SampleError as error:
        return Sample(index, seed, failure=str(error))
    return Sample(index, seed, figures, seconds=seconds)


def run_samples(template, names, count, work=WORK, base=BASE_SEED, jobs=None):
    # every sample comes back, a failed one with its reason, in the order of its index
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise SampleError(f"sample count {count!r} is not a whole number from 1")
    names = tuple(names)
    if not names:
        raise SampleError("no figure to read from the samples")
    jobs = jobs or cores()
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(run_sample, template, names, index, work, base) for index in range(count)]
        return [future.result() for future in futures]


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float
    worst: float

    def bound(self, sigmas):
        return self.mean + sigmas * self.sigma


def spread(samples, name):
    # mean and sample standard deviation of one figure, which no failed sample may leave out
    if len(samples) < 2:
        raise SampleError(f"{len(samples)} samples give no spread")
    failed = [sample for sample in samples if sample.failed]
    if failed:
        raise SampleError(f"{len(failed)} of {len(samples)} samples failed, the first at seed {failed[0].seed}: "
                          f"{failed[0].failure}")
    values = [sample.figures[name] for sample in samples]
    return Spread(len(values), statistics.mean(values), statistics.stdev(values), max(values))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kite_shift.samples")
    parser.add_argument("deck", help=f"deck text with {SEED} where its .option seed takes the sample's seed")
    parser.add_argument("--names", required=True, help="figures to read, comma-separated")
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--base", type=int, default=BASE_SEED, help="seed of sample 0; sample i takes base + i")
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs side by side, one per core by default")
    args = parser.parse_args(argv)
    try:
        template = Path(args.deck).read_text()
        samples = run_samples(template, args.names.split(","), args.count, args.work, args.base, args.jobs)
    except (SampleError, OSError) as error:
        print(f"kite_shift.samples: {error}", file=sys.stderr)
        return 1
    for sample in samples:
        if sample.failed:
            print(f"sample {sample.index} seed {sample.seed} failed: {sample.failure}")
        else:
            figures = " ".join(f"{name}={value:.6g}" for name, value in sample.figures.items())
            print(f"sample {sample.index} seed {sample.seed} {figures}")
    return 1 if any(sample.failed for sample in samples) else 0


if __name__ == "__main__":
    sys.exit(main())
