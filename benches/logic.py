import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/tagclock_cal.sv", "model/tagclock_osc.sv"]
FIGURES = {"logic": "failures", "reset": "unknown_outputs"}
FIGURE_LINE = re.compile(r"(\S+)\s+=\s+[-+]?(\d|\.\d)")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in FIGURES:
        sys.exit("usage: logic.py logic|reset")
    bench = sys.argv[1]
    figure = FIGURES[bench]
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench}.vvp"

    # COMPILE
    compile_command = ["iverilog", "-g2012", "-s", f"{bench}_tb", "-o", str(image),
                       *SOURCES, f"benches/{bench}_tb.sv"]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    sys.stdout.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"logic.py: iverilog failed with code {result.returncode}")

    # SIMULATE
    # -n turns a $stop into an exit, so a bench that stops never waits for input.
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (folder / f"{bench}.log").write_text(output)
    sys.stdout.write(output)
    if result.returncode != 0:
        sys.exit(f"logic.py: vvp failed with code {result.returncode}")

    # FIGURE
    names = [match.group(1) for match in map(FIGURE_LINE.search, output.splitlines()) if match]
    if "$finish called" not in output:
        sys.exit("logic.py: the bench did not reach $finish")
    if names.count(figure) != 1:
        sys.exit(f"logic.py: {names.count(figure)} lines of {figure}, expected one")
    if len(names) != 1:
        sys.exit("logic.py: figure lines other than " + figure + ": " + " ".join(sorted(set(names) - {figure})))


if __name__ == "__main__":
    main()
