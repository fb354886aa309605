import pytest

from link import sample

MODELS = "/kit/libs.tech/ngspice/models"
PLAIN = f"""* tt
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4 abstol=1e-13
.temp 27
.param vdd=1.2
"""
# the header that signoff writes for sample 24 of the same corner, below its comment line
SAMPLE_24 = f""".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch
.lib {MODELS}/cornerMOShv.lib mos_tt_mismatch
.lib {MODELS}/cornerRES.lib res_typ_mismatch
.lib {MODELS}/cornerCAP.lib cap_typ_mismatch
.lib {MODELS}/cornerHBT.lib hbt_typ_mismatch
.lib {MODELS}/cornerDIO.lib dio_tt
.include {MODELS}/sg13g2_bondpad.lib
.option seed=24 method=gear reltol=1e-4 abstol=1e-13
.temp 27
.param vdd=1.2
"""


def body(header):
    return header.split("\n", 1)[1]


def test_plain_header_becomes_the_sample():
    assert body(sample.sample_header(PLAIN, 24)) == SAMPLE_24


def test_sample_header_takes_another_seed_only():
    again = sample.sample_header("* tt sample 3\n" + SAMPLE_24.replace("seed=24", "seed=3"), 24)
    assert body(again) == SAMPLE_24
    assert "seed=7 " in sample.sample_header(PLAIN, 7)


def test_diodes_stay_without_mismatch():
    assert "dio_tt_mismatch" not in sample.sample_header(PLAIN, 2)


@pytest.mark.parametrize("header, number", [
    (PLAIN, 0),
    (PLAIN.replace(".option seed=1 ", ".option "), 24),
    (PLAIN + ".option seed=5\n", 24),
    (PLAIN.replace(f".lib {MODELS}/cornerCAP.lib cap_typ\n", ""), 24),
    ("", 24),
])
def test_header_that_cannot_be_a_sample_fails(header, number):
    with pytest.raises(sample.SampleError):
        sample.sample_header(header, number)
