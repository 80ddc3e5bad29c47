#-------------------------------------------------------------------------------
# logic.py   logic bench: Icarus reset test of sumloc_ctrl
#-------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
WRAPPER = ROOT / "model" / "ctrl_cosim.sv"
RESET_TB = ROOT / "rtl" / "tb" / "tb_reset.sv"


class BenchError(RuntimeError):
    pass


#---- Icarus --------------------------------------------------------------------
def compile_vvp(sources, out, top=None):
    """Compile SystemVerilog sources with iverilog into out; raise on any error."""
    command = ["iverilog", "-g2012", "-o", str(out)]
    if top:
        command += ["-s", top]
    command += [str(s) for s in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not Path(out).is_file():
        raise BenchError(f"iverilog failed ({done.returncode}):\n{done.stderr}")
    return out


def run_vvp(vvp, args=(), cwd=None):
    done = subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True, cwd=cwd)
    if done.returncode != 0:
        raise BenchError(f"vvp failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return done.stdout


#---- figures -------------------------------------------------------------------
def parse_reset_unknown(text):
    """The one 'reset_unknown = N' line of the reset test's output."""
    found = re.findall(r"^reset_unknown = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one reset_unknown line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"reset_unknown is not a count: {found[0]!r}")
    return int(found[0])


def reset_unknown(work, rtl=RTL):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    vvp = compile_vvp([RESET_TB, WRAPPER, *rtl], work / "reset.vvp", top="tb_reset")
    text = run_vvp(vvp, cwd=work)
    (work / "reset.log").write_text(text)
    return parse_reset_unknown(text)


#---- main ----------------------------------------------------------------------
def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "runs" / "logic"))
    try:
        unknown = reset_unknown(work)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
