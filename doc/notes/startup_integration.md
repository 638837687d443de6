# Start-up step ratio on the drawn blocks

With every block drawn, startup_stick fell from 0.995 to 0.850 at tt and to 0.892 at ss_cold, in every run alike, the unkicked slow ramp included. The TIA's own step ratio stayed at 0.998, and the chain current came back to its operating point, so nothing had failed to start. The chain's ratio compares the CML buffer's response to a 1 uA step, taken 200 ns after a 10 uA pulse that drives the chain into limiting, with its .ac gain.

A run of the same deck written out at 1 ns showed the chain back at 0.00 mV 100 ns after the pulse and a clean 19.68 mV step (ratio 0.994). With the deck's 10 ns steps the chain rang between -3.5 and +3.3 mV after the pulse and sat at 2.7 mV when the step came. The pulse's end pulls the tails' bias line nbg down by 0.8 mV, and nbg recovers with a time constant of about 25 ns through the nbg diode into the gates of every tail. Trapezoidal integration rings on that pole once the steps grow to 10 ns. The drawn blocks' wiring makes the pole stiffer than it was on the schematics.

The startup deck now integrates by Gear (`.options method=gear`). At tt the ratio reads 0.994 and at ss_cold 0.990, and memory_mv at ss_cold falls from 0.27 to 0.02 mV, which was the same ringing. The run time is unchanged.
