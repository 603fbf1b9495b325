* ----------------------------------------------------------------------------
* driver.spice  common-emitter driver stage, 12 emitters
* ----------------------------------------------------------------------------
* Ports: rfin, input shunt coil (bl to br), collector c and its feed cf,
* damper coil end d, supply vcc, bias line vbias, gnd. Coils stay outside
* the cell.
.subckt driver rfin bl br c cf d vcc vbias gnd

* input match
xcin  rfin bl cap_cmim w=21.5u l=21.5u                $ 690 fF series arm, also the DC block
xcbd  br   gnd cap_cmim w=36u l=36u                   $ 2 pF direct return of the input coil
xcret br   brs cap_cmim w=36u l=36u                   $ 2 pF damped return
xrret brs  gnd gnd rppd w=92u l=0.5u                  $ 2.2 ohm damps the coil and returns below 40 GHz

* base feed
xrs1  bl b1 gnd rppd w=5.1u l=0.5u                    $ 39 ohm series base resistor, keeps K above 1 below the band
xrs2  bl b2 gnd rppd w=5.1u l=0.5u
xcs1  bl b1 cap_cmim w=12.6u l=12.6u                  $ 240 fF bypass, so the resistor acts below the band
xcs2  bl b2 cap_cmim w=12.6u l=12.6u
xrbl  vbias bl gnd rppd w=2u l=1.64u                  $ 250 ohm ballast, 3 kohm per emitter as in the reference

* amplifying devices, about 8 mA at tt, class A
xq1   c b1 gnd gnd npn13G2 Nx=6
xq2   c b2 gnd gnd npn13G2 Nx=6

* damper, series R-L-C resonant near 50 GHz with the coil at d
* It holds K above 1 at fast_cold near 45 GHz, where the chain has far
* more gain, and takes about a sixth of the driver's power at 60.5 GHz.
xrdm  c dm gnd rppd w=2u l=0.5u                       $ 100 ohm
xcdm  dm d cap_cmim w=7.45u l=7.45u                   $ 84 fF

* collector feed
xrf   vcc cf gnd rppd w=46u l=0.5u                    $ 4.4 ohm feed resistor, damps the supply resonance
xcfd  cf  gnd cap_cmim w=36u l=36u                    $ 2 pF direct return of the collector coil
xcf   cf cfs cap_cmim w=45u l=45u                     $ 3 pF feed decoupling
xrcf  cfs gnd gnd rppd w=92u l=0.5u                   $ 2.2 ohm series damping of the decoupling
.ends driver
