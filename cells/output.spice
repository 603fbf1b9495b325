* ----------------------------------------------------------------------------
* output.spice  class-AB output stage, 20 emitters with Le
* ----------------------------------------------------------------------------
* Ports: in from the driver collector, input shunt coil (bl to br), collector
* c and its feed cf, emitter e (to the Le coil), harmonic trap t, the match
* nodes o and m either side of the pad wire, rfout, supply vcc, bias line
* vbias, gnd.
.subckt output in bl br c cf e t o m rfout vcc vbias gnd

* interstage, about 40 ohm at the driver collector
* The shunt coil's return must be damped at half the carrier, where the
* base network resonates the devices' input capacitance. Under about 5 ohm
* the pumped output stage divides the carrier at fast_cold and full drive.
xcis  in bl cap_cmim w=9.95u l=9.95u                  $ 150 fF series arm, also the DC block
xcret br  brs cap_cmim w=36u l=36u                    $ 2 pF return of the shunt coil
xrret brs gnd gnd rppd w=20u l=0.5u                   $ 10 ohm, twice the least that holds off division
xrbl  vbias br gnd rppd w=2u l=0.9u                   $ 150 ohm ballast at the cold end of the shunt coil

* amplifying devices, about 19 mA idle at tt
xq1   c bl e gnd npn13G2 Nx=10
xq2   c bl e gnd npn13G2 Nx=10

* collector feed
* The feed lowers the collector as the class-AB current rises, which holds
* the peak Vce at 1.32 V. Each ohm more costs about 0.15 dB of P1dB at
* slow_hot, where the collector runs closest to saturation.
xrf   vcc cf gnd rppd w=15u l=0.5u                    $ 13.3 ohm
xcfd  cf  gnd cap_cmim w=36u l=36u                    $ 2 pF direct return of the collector coil
xcf   cf cfs cap_cmim w=58u l=58u                     $ 5 pF feed decoupling
xrcf  cfs gnd gnd rppd w=92u l=0.5u                   $ 2.2 ohm series damping of the decoupling

* second harmonic trap, series resonant at 121 GHz with the trap coil
xct   c t cap_cmim w=3.78u l=3.78u                    $ 22 fF, small so that it loads the fundamental little

* output L-section, 50 ohm down to about 19 ohm at the collector
xco   o gnd cap_cmim w=5.11u l=5.11u                  $ 40 fF shunt arm
xcb   m rfout cap_cmim w=10.6u l=10.6u                $ 170 fF DC block, resonates the pad wire
.ends output
