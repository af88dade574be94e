# ---------------------------------------------------------------------------
# test_search.py  Search logic in Icarus and through ngspice d_cosim
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests"
COSIM_IMAGE = ROOT / "build" / "rtl" / "bayrex_cosim.vvp"
BENCH = ROOT / "tests" / "cases" / "search_tb.sv"
WRAPPER_BENCH = ROOT / "tests" / "cases" / "cosim_tb.sv"
SMOKE_DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"


def run(command, timeout=120):
    tool = shutil.which(command[0])
    assert tool, f"{command[0]} is not installed"
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          timeout=timeout, stdin=subprocess.DEVNULL)


def build_cosim():
    result = run(["make", "-f", "rtl/Makefile.inc", "cosim"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert COSIM_IMAGE.is_file()


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(-?[\d.eE+-]+)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
def test_cosim_image_builds_once():
    build_cosim()
    stamp = COSIM_IMAGE.stat().st_mtime_ns
    build_cosim()
    assert COSIM_IMAGE.stat().st_mtime_ns == stamp, "second make rebuilt the image"


# ---------------------------------------------------------------------------
# Icarus testbenches
# ---------------------------------------------------------------------------
def run_icarus_bench(top, sources):
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{top}.vvp"
    result = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image),
                  *[str(source) for source in sources]])
    assert result.returncode == 0, result.stderr

    result = run(["vvp", "-n", str(image)])
    output = result.stdout
    print(output)
    assert result.returncode == 0, result.stderr

    summary = re.search(rf"^{top}: (\d+) checks, (\d+) failures$", output, re.M)
    assert summary, "testbench ended without its summary"
    failed = [line for line in output.splitlines() if line.startswith("FAIL")]
    passed = [line for line in output.splitlines() if line.startswith("PASS")]
    checks, failures = int(summary.group(1)), int(summary.group(2))

    assert not failed and failures == 0, "\n".join(failed)
    assert checks == len(passed) > 0
    return passed


def test_search_bench():
    passed = run_icarus_bench("search_tb", [ROOT / "rtl" / "bayrex_search.sv", BENCH])
    wide = [line for line in passed if "wide" in line]
    assert len(wide) >= 6, "the wide-slice checks did not run"


def test_cosim_wrapper_bit_order():
    passed = run_icarus_bench("cosim_tb", [ROOT / "rtl" / "bayrex_search.sv",
                                           ROOT / "rtl" / "bayrex_cosim.sv", WRAPPER_BENCH])
    # en low in both ranges, then every code
    assert len(passed) == 8


# ---------------------------------------------------------------------------
# ngspice d_cosim smoke run
# ---------------------------------------------------------------------------
def test_cosim_smoke_locks_fastest_count():
    build_cosim()
    result = run(["ngspice", "-b", str(SMOKE_DECK.relative_to(ROOT))])
    output = result.stdout
    assert result.returncode == 0, output[-2000:] + result.stderr[-2000:]

    values = figures(output)
    for name in ("score6", "score5", "score4", "timeouts", "locked", "code",
                 "lock_us", "ena_after_lock", "park_wide", "park_wide_inverse"):
        assert name in values, f"{name} missing from the ngspice log"

    # count 5 charges fastest on the deck's toy node
    assert values["locked"] == 1
    assert values["code"] == 5
    assert values["score5"] < values["score4"] < values["score6"] < 128
    assert values["timeouts"] == 0
    assert 4.0 < values["lock_us"] < 14.0
    assert values["ena_after_lock"] == 0

    # low range: every wide slice parked, complements low
    assert values["park_wide"] == 7
    assert values["park_wide_inverse"] == 0
