# Mirror ratios wrong with wide single-finger devices

A PMOS top load of w=32u, l=2u in one finger carried 7 uA where its mirror ratio asked for 19 uA. A sweep of single-finger PMOS devices at a fixed bias showed the current falling once the finger is wider than about 20 um (w=64u gave less current than w=10u). NMOS devices also change their current per micron with finger width (0.82 uA/um at 2.5 um fingers against 1.22 uA/um at 10 um fingers in the same bias).

Every OTA device is now built from 5 um fingers (2.8 um in the output PMOS and its replica), with ng set to match, so mirrored devices share one finger width.
