"""DR-17: the decision rule of the trim search (benches/include/trim_search.inc, the file the
benches include) on a comparator of known decisions (tests/cases/post/trim_rule.sp): high when
the trial code is above code_true, the opposite before the clock falls. The search must keep a
trial when the output is low at the trial's end and end at code_true, with the code and DONE
left on the sources. 37 and 26 are complements (100101, 011010): every bit is kept in one and
cleared in the other; 0 and 63 are the ends. Plain ngspice, no kit."""
import re
from pathlib import Path

import pytest

from test_measure_nf import ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / 'tests' / 'cases' / 'post' / 'trim_rule.sp'


@pytest.mark.parametrize('code_true', [37, 26, 0, 63])
def test_search_ends_at_the_last_low_code(tmp_path, code_true):
    text = DECK.read_text()
    text = re.sub(r'(?m)^\.param code_true = \d+$', f'.param code_true = {code_true}', text)
    text = text.replace('../../../benches/', f'{ROOT}/benches/')
    deck = tmp_path / 'trim_rule.sp'
    deck.write_text(text)
    v, log = ngspice(deck, tmp_path)
    assert v['code'] == code_true, log                # the include's own "code = N"
    assert v['code_left'] == code_true, log           # and the bits it leaves on the sources
    assert v['done_left'] == pytest.approx(1.2), log
