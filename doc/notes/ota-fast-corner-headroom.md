# Low gain at the fast corner

At the fast corner the stand-in gain fell to 83 dB. The first-stage outputs sit one output-PMOS gate-source voltage below vdd, which is only 0.44 V at the fast corner with the first output-stage sizing (w=80u), so the PMOS cascode was in triode. At the slow corner the same node is lowest, which squeezes the NMOS cascode instead.

The output PMOS was narrowed to w=56u (20 fingers of 2.8 um, same current) to raise its gate-source voltage, and the drop across the top loads was cut to about 0.22 V. The stand-in gain is now 90.2 dB at the fast corner and 99 dB at the typical and slow corners. The fast corner keeps little margin because the folded nodes fall to 0.19 V there, close to the sinks' saturation voltage.
