# Stand-in flops added a nanosecond

In the first settling run CKR followed REFB by 1.1 ns and missed PCLK edges that it should
have used, and the stand-in TDC word arrived just as late. XSPICE's `d_dff` adds its
`rise_delay` and `fall_delay`, which default to 1 ns, to `clk_delay`. Both stand-in flops
(rtflop and the TDC samplers) now set them to 1 ps. A bench test of the rtflop stand-in
then gave CKR 20 ps after the PCLK falling edge, and the settling run's CKR followed REFB
by 140 to 200 ps.
