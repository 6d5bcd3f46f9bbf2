# Comparator latch offset

The first cut of the latch used minimum-length cross-coupled pairs (1u/0.13u) and a 4u/0.5u input pair. In comp_offset at tt with mismatch, seed 2 left 88.5 uV after offset storage, close to the 100 uV limit. The stored stages cancel their own offset, so the residue is the latch offset divided by the preamplifier gain of about 100, and the 0.13u NMOS of the cross pair alone has about 11 mV of threshold sigma. The cross pairs were moved to 2u/0.5u and the input pair to 8u/0.5u, which brought the two seeds to 13.5 and 50.5 uV.

At the fast corner this latch still left up to 270 uV, and it was replaced by a two-stage latch (Comparator offset after storage at the fast corner).
