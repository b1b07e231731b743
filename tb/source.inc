* Input source
* A 100 kohm Norton source whose return follows the input's own DC level through a
* 0.1 us low-pass, so that the bench pulls no DC out of iin. At 1 MHz and above the
* return is held, and the source is a plain 100 kohm Norton source. Vsrc measures the
* current that really enters iin.
Rsrc src vret 100k
Rret iin vlp 10Meg
Clp vlp 0 0.01p
Eret vret 0 vlp 0 1
Vsrc src iin 0
