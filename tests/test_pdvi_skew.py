"""PDVI skew bench tests."""

import pytest

from benches import pdvi_skew


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        pdvi_skew.main(["--corner", "nokit"])
