* ----------------------------------------------------------------------------
* driver.spice  common-emitter driver stage, 12 emitters
* ----------------------------------------------------------------------------
* Ports: rfin, input shunt coil (bl to br), collector c and its feed cf,
* supply vcc, bias line vbias, gnd. Coils stay outside the cell.
.subckt driver rfin bl br c cf vcc vbias gnd

* input match
xcin  rfin bl cap_cmim w=21.5u l=21.5u                $ 690 fF series arm, also the DC block
xcret br   brs cap_cmim w=36u l=36u                   $ 2 pF return of the shunt coil
xrret brs  gnd gnd rppd w=80u l=0.4u                  $ 2.2 ohm damps the coil and return cap below 40 GHz

* base feed
xrs1  bl b1 gnd rppd w=5.1u l=0.5u                    $ 39 ohm series base resistor, keeps K above 1 below the band
xrs2  bl b2 gnd rppd w=5.1u l=0.5u                    $ same for the second device
xcs1  bl b1 cap_cmim w=12.6u l=12.6u                  $ 240 fF bypass, so the resistor acts below the band
xcs2  bl b2 cap_cmim w=12.6u l=12.6u                  $ same for the second device
xrbl  vbias bl gnd rppd w=1u l=2.93u                  $ 833 ohm ballast, 10 kohm per emitter as in the reference

* amplifying devices, 9.6 mA at 0.8 mA per emitter for gain at slow_hot
xq1   c b1 gnd gnd npn13G2 Nx=6
xq2   c b2 gnd gnd npn13G2 Nx=6
cwc   c gnd 4f                                        $ estimate: 40 um collector wire to the coil

* collector feed
xrf   vcc cf gnd rppd w=40u l=0.4u                    $ 4.4 ohm feed resistor, damps the supply resonance
xcf   cf cfs cap_cmim w=45u l=45u                     $ 3 pF feed decoupling
xrcf  cfs gnd gnd rppd w=80u l=0.4u                   $ 2.2 ohm series damping of the decoupling
.ends driver
