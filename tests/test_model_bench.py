from benches.model import FittedModel

SLOW_COLD = """* slow_cold
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1
.temp -20
.param vdd=1.08
"""


def test_model_header_keeps_the_passives_and_the_corner():
    assert FittedModel.header_text(SLOW_COLD).splitlines() == [
        "* slow_cold",
        ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs",
        ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs",
        ".option seed=1",
        ".temp -20",
        ".param vdd=1.08",
    ]


def test_model_header_keeps_what_it_does_not_know():
    text = ("* typical\n.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib\n"
            ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ\n")
    assert FittedModel.header_text(text) == text
