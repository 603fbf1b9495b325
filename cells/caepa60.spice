* ----------------------------------------------------------------------------
* caepa60.spice  top level
* ----------------------------------------------------------------------------
.subckt caepa60 rfin rfout vcc vdd gnd iref det_p det_n sel selb cmp

* RF chain, each reference sensing its own line
xamp  rfin rfout vcc vdd gnd iref vb_drv vb_drv vb_out vb_out amplifier

* detector and test path
xdet  rfout det_p det_n vdd gnd detector
xthr  det_n sel selb tap vdd gnd threshold
xcmp  det_p tap cmp vdd gnd comparator
.ends caepa60
