"""Testbenches compiled and run in Icarus."""

import subprocess

from measure.common import MeasureError


def compile_bench(folder, root, sources, top):
    """The vvp image of top, compiled from sources relative to root, in folder."""
    image = folder / f"{top}.vvp"
    paths = [str(root / source) for source in sources]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + paths,
                              capture_output=True, text=True)
    log = compiled.stdout + compiled.stderr
    (folder / f"{top}.iverilog.log").write_text(log)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {log.strip()}")
    return image


def run_bench(folder, image, arguments, name):
    """The log of one vvp run in folder, kept as NAME.log; a fatal or error line fails it."""
    result = subprocess.run(["vvp", "-n", image.name] + arguments, cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise MeasureError(f"{name} failed: {log.strip()[-2000:]}")
    return log
