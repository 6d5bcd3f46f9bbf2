# Start-up bench that never left the rails' state

The first start-up bench set the outputs to vdd with .ic at t = 0, while the supply was still at
0 V. The output drains' junctions to their n-well then discharged the 5 pF loads at once, so
every run was an ordinary power-up and the state with the input pair starved was never reached.

The bench now holds both outputs with kit transistors outside the IP while the supply, bias and
references come up over 1 us, and releases them at 5 us. Held at vdd at the slow corner, the
outputs sit at 1.049 V, the summing nodes at 0.575 V and the tail at 1.013 V, so the input pair
is off, which is the state that the output-stage cmfb must recover from. A third case ramps the
supply over 100 us. The outputs come within 5 mV of their final values 1.3 to 2.4 us after a
release from vdd and 3.4 to 3.6 us after a release from vss, and before the end of the slow
ramp, at every corner. The release from vss is the slower one, because the integrating path of
the output cmfb has to come back from its rail.
