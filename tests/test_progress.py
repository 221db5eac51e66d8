import io

from apcorner.progress import Progress


class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_terminal_line_updates_in_place():
    stream = Terminal()
    progress = Progress(stream)
    progress.start("DFF tt CLK to QN delay and slew")
    progress.expect(3)
    progress.step()
    progress.step()
    progress.expect(4)
    progress.step()
    progress.finish()
    text = stream.getvalue()
    assert text.count("\n") == 1 and text.endswith("\n")
    frames = [frame.replace("\033[K", "").strip() for frame in text.split("\r") if frame]
    assert frames[-1] == "DFF tt CLK to QN delay and slew: 3/6 probes"
    assert "DFF tt CLK to QN delay and slew: 2/3 probes" in frames
    assert "DFF tt CLK to QN delay and slew: 2/6 probes" in frames


def test_log_gets_one_line_an_arc():
    stream = io.StringIO()
    progress = Progress(stream)
    for label, count in (("first", 2), ("second", 1)):
        progress.start(label)
        progress.expect(count)
        for _ in range(count):
            progress.step()
        progress.finish()
    assert stream.getvalue() == "first: 2/2 probes\nsecond: 1/1 probes\n"


def test_plan_never_shrinks():
    progress = Progress(io.StringIO())
    progress.start("arc", planned=133)
    progress.expect(49)
    assert progress.planned == 133
    for _ in range(130):
        progress.step()
    progress.expect(10)
    assert progress.planned == 140
