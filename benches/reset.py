import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from codawake import spice  # noqa: E402

ROOT = spice.ROOT


def main():
    folder = spice.run_folder()
    image = folder / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "benches" / "reset" / "reset_tb.sv"),
                               str(ROOT / "rtl" / "cal_fsm.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        print(f"iverilog failed:\n{compiled.stderr}", file=sys.stderr)
        return 1
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(compiled.stderr + ran.stdout + ran.stderr)
    found = re.findall(r"(?m)^unknown_outputs = (\d+)$", ran.stdout)
    if ran.returncode != 0 or len(found) != 1:
        print(f"the reset test did not finish (exit code {ran.returncode}):\n{ran.stdout}{ran.stderr}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(line + "\n" for line in ran.stdout.splitlines() if line.startswith("*")))
    print(f"unknown_outputs = {found[0]}")
    print(f"cpu_s = {spice.cpu_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
