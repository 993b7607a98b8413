# VOUT wandered between ACT edges in the macro bench

The macro bench at tt read the charge of one zero-weight row's ACT edge as 0.024 LSB (row 10), and the 16 edges
together as -0.0006 LSB (`signoff sim signoff/macro.toml macro --corner tt`). VOUT, read every 0.5 us through the
evaluation whose ACT lines rose one at a time, moved by up to 0.5 mV up and down, while in the count-0 evaluation
before it, with no edges, it stayed within 0.03 mV. The deck took steps of up to 200 ns, as the other long decks do,
and the accepted points lay 0.17 to 0.2 us apart between the edges. A copy of the deck with steps of at most 20 ns
read every edge as 0.0024 to 0.0035 LSB, VOUT falling smoothly by 0.09 mV at each, which is what the 23 aF that the
extraction puts between each ACT line and COL gives (23 aF times 1.2 V over one unit's 7.9 fC).

Fix: the macro deck takes steps of at most 20 ns.
