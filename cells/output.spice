* ----------------------------------------------------------------------------
* output.spice  class-AB output stage, 20 emitters with Le
* ----------------------------------------------------------------------------
* Ports: in from the driver collector, input shunt coil (bl to br), collector
* c and its feed cf, emitter e (to the Le coil), harmonic trap t, the match
* nodes o and m either side of the pad wire, rfout, supply vcc, bias line
* vbias, gnd.
.subckt output in bl br c cf e t o m rfout vcc vbias gnd

* interstage
xcis  in bl cap_cmim w=21.5u l=21.5u                  $ 690 fF series arm, also the DC block
xcret br  brs cap_cmim w=36u l=36u                    $ 2 pF return of the shunt coil
xrret brs gnd gnd rppd w=50u l=0.4u                   $ 3.5 ohm damps the coil and return cap
xrbl  vbias bl gnd rppd w=1u l=1.65u                  $ 500 ohm ballast, 10 kohm per emitter as in the reference

* amplifying devices, 14 mA idle at 0.7 mA per emitter
xq1   c bl e gnd npn13G2 Nx=10
xq2   c bl e gnd npn13G2 Nx=10
cwc   c gnd 5f                                        $ estimate: 50 um collector wire to the match

* collector feed
xrf   vcc cf gnd rppd w=50u l=0.5u                    $ 4 ohm feed, lowers the collector as the current rises
xcf   cf cfs cap_cmim w=58u l=58u                     $ 5 pF feed decoupling
xrcf  cfs gnd gnd rppd w=80u l=0.4u                   $ 2.2 ohm series damping of the decoupling

* second harmonic trap, series resonant at 121 GHz with the trap coil
xct   c t cap_cmim w=5.6u l=5.6u                      $ 50 fF

* output L-section, 50 ohm down to 7 ohm at the collector, so that the
* swing at P1dB stays inside the Vce limit at fast_cold
xco   o gnd cap_cmim w=9.2u l=9.2u                    $ 128 fF shunt arm
xcb   m rfout cap_cmim w=10.6u l=10.6u                $ 170 fF DC block, resonates the pad wire
.ends output
