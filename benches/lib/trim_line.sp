* trim lines across the die to a second channel, 2 mm of 0.5 um metal3 each at 0.1 ohm a square (the kit's metal3 is
* 0.088 typical and 0.103 at its slow corner) and 0.05 ff/um, as two pi sections
rline4a trim4 line4 200
rline4b line4 trim2_4 200
xline4a trim4 vss cparasitic c=25f
xline4b line4 vss cparasitic c=50f
xline4c trim2_4 vss cparasitic c=25f
rline3a trim3 line3 200
rline3b line3 trim2_3 200
xline3a trim3 vss cparasitic c=25f
xline3b line3 vss cparasitic c=50f
xline3c trim2_3 vss cparasitic c=25f
rline2a trim2 line2 200
rline2b line2 trim2_2 200
xline2a trim2 vss cparasitic c=25f
xline2b line2 vss cparasitic c=50f
xline2c trim2_2 vss cparasitic c=25f
rline1a trim1 line1 200
rline1b line1 trim2_1 200
xline1a trim1 vss cparasitic c=25f
xline1b line1 vss cparasitic c=50f
xline1c trim2_1 vss cparasitic c=25f
rline0a trim0 line0 200
rline0b line0 trim2_0 200
xline0a trim0 vss cparasitic c=25f
xline0b line0 vss cparasitic c=50f
xline0c trim2_0 vss cparasitic c=25f

