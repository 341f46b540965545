# Divider: the EXT flip-flop's second latch flipped the first

**Failure.** With the second latch of the EXT flip-flop fed from the first latch's storage node
(so that its own storage node, low after a start from rest, could drive the fourth cell's hold),
the divider bench at ff gave one miscounted period at each of -40 and 125 C: the four-cell
period of N = 19 after an EXT period counted 11, the fourth cell still held (build/fd_ff2; tt and
ss counted right, build/fd_tt2, fd_ss2).

**Cause.** EXT fell 7.5 VCO periods after FB's rise and the first latch's storage node qm
followed; at the rise of cell 2's MODOUT the second latch opened and joined qm, held only by a
one-fin clocked inverter, to its own storage node, high, which carries the hold's gates. The
charge pulled qm back up in 16 ps and the first latch kept the wrong value; the second latch's
node dipped to 0.41 V and came back (build/probe/run/ffm40, the same deck with qm, ext3 and mi1
saved).

**Fix.** The second latch is fed from an inverter of the first latch's QB, so its input is
driven. Its storage node still starts low from rest.
