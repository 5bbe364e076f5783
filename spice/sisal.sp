* SISAL top level
.subckt sisal VDD VSS REF CLKOUT REFCLK DIVCLK EN PRESET PSEL1 PSEL0
+ BAND4 BAND3 BAND2 BAND1 BAND0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ NDIV4 NDIV3 NDIV2 NDIV1 NDIV0

* bias and reference
xbias VDD VSS EN ibota ibprop vpl vpm vph bias
xrefbuf VDD VSS REF REFCLK refbuf

* phase sampling and loop filter
xsampler VDD VSS REF track ph1 vcmr xi xp sampler
xintegrator VDD VSS xi vcmr ph1 ph2 PRESET PSEL1 PSEL0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ vpl vpm vph ibota vctrl integrator
xprop VDD VSS xp vcmr PRESET TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ibprop iprop prop

* oscillator and output
xring VDD VSS EN vctrl iprop BAND4 BAND3 BAND2 BAND1 BAND0 ringout ring
xbuffer VDD VSS ringout CLKOUT buffer

* divider
xprescaler VDD VSS ringout mc prescaled prescaler
xcounter VDD VSS prescaled NDIV4 NDIV3 NDIV2 NDIV1 NDIV0 mc DIVCLK track ph1 ph2 counter
.ends sisal
