# Host log reader tests

import pytest

from measure import hostlog

GOOD = """\
wake 62500
read 80000 0 aaaa aaaa retention
write 90000 1 5555
read 100000 1 5555 5554 pattern
sleep 200000
end 300000
"""


def test_reads_every_event():
    log = hostlog.parse(GOOD)
    assert [read.row for read in log.reads] == [0, 1]
    assert log.reads[0].time == pytest.approx(80e-9)
    assert log.writes[0].data == 0x5555
    assert log.wakes == [pytest.approx(62.5e-9)]
    assert log.sleeps == [pytest.approx(200e-9)]
    assert log.end == pytest.approx(300e-9)


def test_counts_bit_errors_by_group():
    log = hostlog.parse(GOOD)
    assert hostlog.bit_errors(log.group("pattern")) == 1
    assert hostlog.bit_errors(log.group("retention")) == 0


def test_counts_every_wrong_bit():
    log = hostlog.parse("read 0 3 ffff 0000 pattern\nread 10 4 0000 000f pattern\nend 20\n")
    assert hostlog.bit_errors(log.reads) == 20


@pytest.mark.parametrize("text", [
    "read 80000 0 aaaa retention\nend 1\n",
    "read 80000 17 aaaa aaaa pattern\nend 1\n",
    "read 80000 0 aaaz aaaa pattern\nend 1\n",
    "read 80000 0 1aaaa aaaa pattern\nend 1\n",
    "bogus 1\nend 1\n",
    "read 80000 0 aaaa aaaa pattern\n",
])
def test_garbled_or_unfinished_log_fails(text):
    with pytest.raises(hostlog.LogError):
        hostlog.parse(text)


def test_missing_log_fails(tmp_path):
    with pytest.raises(hostlog.LogError):
        hostlog.load(tmp_path)
