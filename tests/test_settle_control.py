import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import settle  # noqa: E402

VDD = 1.14


def stages(lines):
    """The lines of each stage, from its first stop to the next run or resume."""
    groups, current = [], []
    for line in lines:
        current.append(line)
        if line in ("run", "resume"):
            groups.append(current)
            current = []
    groups.append(current)
    return groups


def test_every_stopped_stage_ends_the_run_when_it_stops_short_of_its_condition():
    lines = settle.control_block(VDD, "settle")
    groups = stages(lines)

    # a condition stop in each of the first three stages, checked after it ran
    conditions = []
    for group in groups[:3]:
        stop = [line for line in group if line.startswith("stop when v(")]
        assert len(stop) == 1
        conditions.append(stop[0])
    expected = [(r"v\(wide\) >", "if state le"), (r"v\(wide\) <", "if state ge"), (r"v\(vb\) <", "if state ge")]
    for after, condition, (stop, check) in zip(groups[1:4], conditions, expected):
        assert re.search(stop, condition)
        place = next(index for index, line in enumerate(after) if line.startswith(check))
        assert after[place + 1:place + 3] == ["  write settle.raw", "  quit"]

    # the last stage has no condition of its own
    assert not any(line.startswith("stop when v(") for line in groups[3])
    assert lines[-3:] == ["write settle.raw", "quit", ".endc"]
