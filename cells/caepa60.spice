* ----------------------------------------------------------------------------
* caepa60.spice  top level
* ----------------------------------------------------------------------------
* Macro pins
*
*   Pin         Direction  Domain  Function
*   RFIN        input      VCC     RF input, 50 ohm, DC blocked inside
*   RFOUT       output     VCC     RF output into 50 ohm, DC blocked inside
*   VCC         supply     VCC     collectors of both RF stages, 1.08 to 1.32 V
*   VDD         supply     VDD     bias, detector, comparator, string, test logic
*   GND         ground     both    common ground and RF reference
*   IREF        input      VDD     100 uA reference current, zero turns the RF stages off
*   DET_P       output     VDD     detector reading V(DET_P) - V(DET_N)
*   DET_N       output     VDD     undriven detector twin, foot of the threshold string
*   TEST_EN     input      VDD     high runs the window test, low holds the logic in reset
*   TCLK        input      VDD     test clock, 1 GHz at most
*   FLAG[1:0]   output     VDD     00 no result, 01 below, 10 within, 11 above
*
* TEST_EN, TCLK and FLAG belong to the test logic (rtl/caepa60_test.sv),
* which drives sel and selb and reads cmp through kit cells; this subcircuit
* holds the analog part.
.subckt caepa60 rfin rfout vcc vdd gnd iref det_p det_n sel selb cmp

* RF chain, each reference sensing its own line
xamp  rfin rfout vcc vdd gnd iref vb_drv vb_drv vb_out vb_out amplifier

* detector and test path
xdet  rfout det_p det_n vdd gnd detector
xthr  det_n sel selb tap vdd gnd threshold
xcmp  det_p tap cmp vdd gnd comparator
.ends caepa60
