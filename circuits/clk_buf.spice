* Slicer clock buffer tree
.subckt clk_buf ckinp ckinn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n ckdp ckdn ib ibclk vcc gnd

* clock termination
* Tie both legs to vcc, so the input common mode is vcc and no follower is needed.
Xterm_p vcc ckinp gnd rppd w=4u l=0.55u    $ 50 ohm
Xterm_n vcc ckinn gnd rppd w=4u l=0.55u

* input stage on ibclk
Xload_tree_p vcc tree_p gnd rppd w=2u l=0.73u    $ 125 ohm, 250 mV swing at 2 mA
Xload_tree_n vcc tree_n gnd rppd w=2u l=0.73u
Xin_p tree_n ckinp in_e gnd npn13G2 Nx=1         $ 2 mA switched
Xin_n tree_p ckinn in_e gnd npn13G2 Nx=1
Xin_tail in_e ibclk in_tail_e gnd npn13G2 Nx=4   $ 2 mA, four units
Xrin_tail in_tail_e gnd gnd rppd w=4u l=1u
Cw_tree_p tree_p gnd 20f    $ wire load estimate, 100 um spine to five branches
Cw_tree_n tree_n gnd 20f    $ wire load estimate

* branch 0, two phase-0 slicers
Xload_b0_p vcc b0_p gnd rppd w=1u l=0.73u     $ 250 ohm, 250 mV swing at 1 mA
Xload_b0_n vcc b0_n gnd rppd w=1u l=0.73u
Xb0_pair_p b0_p tree_n b0_e gnd npn13G2 Nx=1
Xb0_pair_n b0_n tree_p b0_e gnd npn13G2 Nx=1
Xb0_tail b0_e ib b0_tail_e gnd npn13G2 Nx=2    $ 1 mA, two units
Xrb0_tail b0_tail_e gnd gnd rppd w=2u l=1u
Cw_b0_p b0_p gnd 5f    $ wire load estimate
Cw_b0_n b0_n gnd 5f    $ wire load estimate
Xb0_follow_p vcc b0_p ck0p gnd npn13G2 Nx=1
Xb0_follow_n vcc b0_n ck0n gnd npn13G2 Nx=1
Xb0_pull_p ck0p ib b0_pull_pe gnd npn13G2 Nx=2    $ 1 mA, slews 100 fF at 10 mV/ps
Xrb0_pull_p b0_pull_pe gnd gnd rppd w=2u l=1u
Xb0_pull_n ck0n ib b0_pull_ne gnd npn13G2 Nx=2
Xrb0_pull_n b0_pull_ne gnd gnd rppd w=2u l=1u
Cw_ck0p ck0p gnd 25f    $ wire load estimate, 120 um along the slicer row
Cw_ck0n ck0n gnd 25f    $ wire load estimate

* branch 1, phase-0 slicer and error slicer
Xload_b1_p vcc b1_p gnd rppd w=1u l=0.73u     $ 250 ohm, 250 mV swing at 1 mA
Xload_b1_n vcc b1_n gnd rppd w=1u l=0.73u
Xb1_pair_p b1_p tree_n b1_e gnd npn13G2 Nx=1
Xb1_pair_n b1_n tree_p b1_e gnd npn13G2 Nx=1
Xb1_tail b1_e ib b1_tail_e gnd npn13G2 Nx=2    $ 1 mA, two units
Xrb1_tail b1_tail_e gnd gnd rppd w=2u l=1u
Cw_b1_p b1_p gnd 5f    $ wire load estimate
Cw_b1_n b1_n gnd 5f    $ wire load estimate
Xb1_follow_p vcc b1_p ck1p gnd npn13G2 Nx=1
Xb1_follow_n vcc b1_n ck1n gnd npn13G2 Nx=1
Xb1_pull_p ck1p ib b1_pull_pe gnd npn13G2 Nx=2    $ 1 mA
Xrb1_pull_p b1_pull_pe gnd gnd rppd w=2u l=1u
Xb1_pull_n ck1n ib b1_pull_ne gnd npn13G2 Nx=2
Xrb1_pull_n b1_pull_ne gnd gnd rppd w=2u l=1u
Cw_ck1p ck1p gnd 25f    $ wire load estimate, 120 um along the slicer row
Cw_ck1n ck1n gnd 25f    $ wire load estimate

* branch 2, two phase-1 slicers
Xload_b2_p vcc b2_p gnd rppd w=1u l=0.73u     $ 250 ohm, 250 mV swing at 1 mA
Xload_b2_n vcc b2_n gnd rppd w=1u l=0.73u
Xb2_pair_p b2_p tree_n b2_e gnd npn13G2 Nx=1
Xb2_pair_n b2_n tree_p b2_e gnd npn13G2 Nx=1
Xb2_tail b2_e ib b2_tail_e gnd npn13G2 Nx=2    $ 1 mA, two units
Xrb2_tail b2_tail_e gnd gnd rppd w=2u l=1u
Cw_b2_p b2_p gnd 5f    $ wire load estimate
Cw_b2_n b2_n gnd 5f    $ wire load estimate
Xb2_follow_p vcc b2_p ck2p gnd npn13G2 Nx=1
Xb2_follow_n vcc b2_n ck2n gnd npn13G2 Nx=1
Xb2_pull_p ck2p ib b2_pull_pe gnd npn13G2 Nx=2    $ 1 mA
Xrb2_pull_p b2_pull_pe gnd gnd rppd w=2u l=1u
Xb2_pull_n ck2n ib b2_pull_ne gnd npn13G2 Nx=2
Xrb2_pull_n b2_pull_ne gnd gnd rppd w=2u l=1u
Cw_ck2p ck2p gnd 25f    $ wire load estimate, 120 um along the slicer row
Cw_ck2n ck2n gnd 25f    $ wire load estimate

* branch 3, one phase-1 slicer
Xload_b3_p vcc b3_p gnd rppd w=1u l=0.73u     $ 250 ohm, 250 mV swing at 1 mA
Xload_b3_n vcc b3_n gnd rppd w=1u l=0.73u
Xb3_pair_p b3_p tree_n b3_e gnd npn13G2 Nx=1
Xb3_pair_n b3_n tree_p b3_e gnd npn13G2 Nx=1
Xb3_tail b3_e ib b3_tail_e gnd npn13G2 Nx=2    $ 1 mA, two units
Xrb3_tail b3_tail_e gnd gnd rppd w=2u l=1u
Cw_b3_p b3_p gnd 5f    $ wire load estimate
Cw_b3_n b3_n gnd 5f    $ wire load estimate
Xb3_follow_p vcc b3_p ck3p gnd npn13G2 Nx=1
Xb3_follow_n vcc b3_n ck3n gnd npn13G2 Nx=1
Xb3_pull_p ck3p ib b3_pull_pe gnd npn13G2 Nx=1    $ 0.75 mA, half the load of the others
Xrb3_pull_p b3_pull_pe gnd gnd rppd w=1.5u l=1u
Xb3_pull_n ck3n ib b3_pull_ne gnd npn13G2 Nx=1
Xrb3_pull_n b3_pull_ne gnd gnd rppd w=1.5u l=1u
Cw_ck3p ck3p gnd 15f    $ wire load estimate, 60 um to one slicer
Cw_ck3n ck3n gnd 15f    $ wire load estimate

* divider branch on ibclk
Xload_bd_p vcc bd_p gnd rppd w=1u l=0.73u     $ 250 ohm, 250 mV swing at 1 mA
Xload_bd_n vcc bd_n gnd rppd w=1u l=0.73u
Xbd_pair_p bd_p tree_n bd_e gnd npn13G2 Nx=1
Xbd_pair_n bd_n tree_p bd_e gnd npn13G2 Nx=1
Xbd_tail bd_e ibclk bd_tail_e gnd npn13G2 Nx=2    $ 1 mA, two units
Xrbd_tail bd_tail_e gnd gnd rppd w=2u l=1u
Cw_bd_p bd_p gnd 5f    $ wire load estimate
Cw_bd_n bd_n gnd 5f    $ wire load estimate
Xbd_follow_p vcc bd_p ckdp gnd npn13G2 Nx=1
Xbd_follow_n vcc bd_n ckdn gnd npn13G2 Nx=1
Xbd_pull_p ckdp ibclk bd_pull_pe gnd npn13G2 Nx=1    $ 0.75 mA, one divider input
Xrbd_pull_p bd_pull_pe gnd gnd rppd w=1.5u l=1u
Xbd_pull_n ckdn ibclk bd_pull_ne gnd npn13G2 Nx=1
Xrbd_pull_n bd_pull_ne gnd gnd rppd w=1.5u l=1u
Cw_ckdp ckdp gnd 10f    $ wire load estimate, 50 um to the divider
Cw_ckdn ckdn gnd 10f    $ wire load estimate

.ends clk_buf
