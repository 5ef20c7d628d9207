import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'layout'))
import merge_fingers  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), 'cases', 'fingers.spice')


def devices(lines):
    return [line.split() for line in lines if line.startswith('X')]


def test_alike_fingers_fold_into_one_device():
    with open(CASE) as handle:
        merged = merge_fingers.merge(handle.read().splitlines())
    found = devices(merged)
    assert len(found) == 3
    folded = [fields for fields in found if 'm=2' in fields]
    assert len(folded) == 1
    assert folded[0][1:5] == ['D', 'G', 'S', 'B']
    assert 'ad=0.76p' in folded[0] and 'as=1.36p' in folded[0]
    assert sum('m=' in ' '.join(fields) for fields in found) == 1
    assert any(line.startswith('C0 ') for line in merged)
    assert merged.index('.ends pair') > max(merged.index(' '.join(fields)) for fields in found)


def test_continuation_line_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(['X0 D G S B sg13_lv_nmos w=4u l=0.3u', '+ ad=0.76p'])
