# Ladder switch width scaling

A second cut scaled single-finger switch widths with the bit (0.3u on bit 0 up to 19.2u on bit 6). The drops of bits 0 to 6 and the termination spread by 6 uV at tt and by 22 uV at slow (ladder_dc), against a 10 uV budget.

The cause is that Ron x W of a single-finger 0.13u NMOS is not constant in the kit model. It falls by 30% at tt and 48% at slow between 0.3u and 9.6u (ladder_width), so a wide device is stronger than its width suggests.

The fix is to keep the finger width fixed at 0.3u and set the finger count (ng) to the weight. With equal fingers Ron x W is the same to four digits at tt and slow, and ladder_dc shows all thirteen drops equal within 0.1 uV at tt.
