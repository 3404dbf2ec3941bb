* Slicer clock buffer tree
.subckt clk_buf ckinp ckinn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n ckdp ckdn ib ibclk vcc gnd

* local bias reference
Xreference ib line vcc gnd bias_local
Xreference_clock ibclk line_clock vcc gnd bias_local

* clock termination
* Tie both legs to vcc, so the input common mode is vcc and no follower is needed.
Xterm_p vcc ckinp gnd rppd w=4u l=0.55u    $ 50 ohm
Xterm_n vcc ckinn gnd rppd w=4u l=0.55u

* input stage on line_clock
Xload_tree_p vcc tree_p gnd rppd w=2u l=0.73u    $ 125 ohm, 250 mV swing at 2 mA
Xload_tree_n vcc tree_n gnd rppd w=2u l=0.73u
Xinput_p tree_n ckinp input_e gnd npn13G2 Nx=1 selft={hbt_selft}         $ 2 mA switched
Xinput_n tree_p ckinn input_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xinput_tail input_e line_clock input_tail_e gnd npn13G2 Nx=4 selft={hbt_selft}   $ 2 mA, four units
Xrinput_tail input_tail_e gnd gnd rppd w=4u l=1u
Cw_tree_p tree_p gnd 20f    $ wire load estimate, 100 um spine to five branches
Cw_tree_n tree_n gnd 20f    $ wire load estimate

* branch 0, two phase-0 slicers
Xload_branch0_p vcc branch0_p gnd rppd w=1u l=0.73u     $ 250 ohm, 250 mV swing at 1 mA
Xload_branch0_n vcc branch0_n gnd rppd w=1u l=0.73u
Xbranch0_pair_p branch0_p tree_n branch0_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xbranch0_pair_n branch0_n tree_p branch0_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xbranch0_tail branch0_e line branch0_tail_e gnd npn13G2 Nx=2 selft={hbt_selft}    $ 1 mA, two units
Xrbranch0_tail branch0_tail_e gnd gnd rppd w=2u l=1u
Cw_branch0_p branch0_p gnd 5f    $ wire load estimate
Cw_branch0_n branch0_n gnd 5f    $ wire load estimate
Xbranch0_follower_p vcc branch0_p ck0p gnd npn13G2 Nx=1 selft={hbt_selft}
Xbranch0_follower_n vcc branch0_n ck0n gnd npn13G2 Nx=1 selft={hbt_selft}
Xbranch0_pull_p ck0p line branch0_pull_ep gnd npn13G2 Nx=2 selft={hbt_selft}    $ 1 mA, slews 100 fF at 10 mV/ps
Xrbranch0_pull_p branch0_pull_ep gnd gnd rppd w=2u l=1u
Xbranch0_pull_n ck0n line branch0_pull_en gnd npn13G2 Nx=2 selft={hbt_selft}
Xrbranch0_pull_n branch0_pull_en gnd gnd rppd w=2u l=1u

* branch 1, phase-0 slicer and error slicer
Xload_branch1_p vcc branch1_p gnd rppd w=1u l=0.73u     $ 250 ohm, 250 mV swing at 1 mA
Xload_branch1_n vcc branch1_n gnd rppd w=1u l=0.73u
Xbranch1_pair_p branch1_p tree_n branch1_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xbranch1_pair_n branch1_n tree_p branch1_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xbranch1_tail branch1_e line branch1_tail_e gnd npn13G2 Nx=2 selft={hbt_selft}    $ 1 mA, two units
Xrbranch1_tail branch1_tail_e gnd gnd rppd w=2u l=1u
Cw_branch1_p branch1_p gnd 5f    $ wire load estimate
Cw_branch1_n branch1_n gnd 5f    $ wire load estimate
Xbranch1_follower_p vcc branch1_p ck1p gnd npn13G2 Nx=1 selft={hbt_selft}
Xbranch1_follower_n vcc branch1_n ck1n gnd npn13G2 Nx=1 selft={hbt_selft}
Xbranch1_pull_p ck1p line branch1_pull_ep gnd npn13G2 Nx=2 selft={hbt_selft}    $ 1 mA
Xrbranch1_pull_p branch1_pull_ep gnd gnd rppd w=2u l=1u
Xbranch1_pull_n ck1n line branch1_pull_en gnd npn13G2 Nx=2 selft={hbt_selft}
Xrbranch1_pull_n branch1_pull_en gnd gnd rppd w=2u l=1u

* branch 2, two phase-1 slicers
Xload_branch2_p vcc branch2_p gnd rppd w=1u l=0.73u     $ 250 ohm, 250 mV swing at 1 mA
Xload_branch2_n vcc branch2_n gnd rppd w=1u l=0.73u
Xbranch2_pair_p branch2_p tree_n branch2_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xbranch2_pair_n branch2_n tree_p branch2_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xbranch2_tail branch2_e line branch2_tail_e gnd npn13G2 Nx=2 selft={hbt_selft}    $ 1 mA, two units
Xrbranch2_tail branch2_tail_e gnd gnd rppd w=2u l=1u
Cw_branch2_p branch2_p gnd 5f    $ wire load estimate
Cw_branch2_n branch2_n gnd 5f    $ wire load estimate
Xbranch2_follower_p vcc branch2_p ck2p gnd npn13G2 Nx=1 selft={hbt_selft}
Xbranch2_follower_n vcc branch2_n ck2n gnd npn13G2 Nx=1 selft={hbt_selft}
Xbranch2_pull_p ck2p line branch2_pull_ep gnd npn13G2 Nx=2 selft={hbt_selft}    $ 1 mA
Xrbranch2_pull_p branch2_pull_ep gnd gnd rppd w=2u l=1u
Xbranch2_pull_n ck2n line branch2_pull_en gnd npn13G2 Nx=2 selft={hbt_selft}
Xrbranch2_pull_n branch2_pull_en gnd gnd rppd w=2u l=1u

* branch 3, one phase-1 slicer
Xload_branch3_p vcc branch3_p gnd rppd w=1u l=0.73u     $ 250 ohm, 250 mV swing at 1 mA
Xload_branch3_n vcc branch3_n gnd rppd w=1u l=0.73u
Xbranch3_pair_p branch3_p tree_n branch3_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xbranch3_pair_n branch3_n tree_p branch3_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xbranch3_tail branch3_e line branch3_tail_e gnd npn13G2 Nx=2 selft={hbt_selft}    $ 1 mA, two units
Xrbranch3_tail branch3_tail_e gnd gnd rppd w=2u l=1u
Cw_branch3_p branch3_p gnd 5f    $ wire load estimate
Cw_branch3_n branch3_n gnd 5f    $ wire load estimate
Xbranch3_follower_p vcc branch3_p ck3p gnd npn13G2 Nx=1 selft={hbt_selft}
Xbranch3_follower_n vcc branch3_n ck3n gnd npn13G2 Nx=1 selft={hbt_selft}
Xbranch3_pull_p ck3p line branch3_pull_ep gnd npn13G2 Nx=1 selft={hbt_selft}    $ 0.75 mA, half the load of the others
Xrbranch3_pull_p branch3_pull_ep gnd gnd rppd w=1.5u l=1u
Xbranch3_pull_n ck3n line branch3_pull_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xrbranch3_pull_n branch3_pull_en gnd gnd rppd w=1.5u l=1u

* divider branch on line_clock
Xload_divider_p vcc divider_p gnd rppd w=1u l=0.73u     $ 250 ohm, 250 mV swing at 1 mA
Xload_divider_n vcc divider_n gnd rppd w=1u l=0.73u
Xdivider_pair_p divider_p tree_n divider_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xdivider_pair_n divider_n tree_p divider_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xdivider_tail divider_e line_clock divider_tail_e gnd npn13G2 Nx=2 selft={hbt_selft}    $ 1 mA, two units
Xrdivider_tail divider_tail_e gnd gnd rppd w=2u l=1u
Cw_divider_p divider_p gnd 5f    $ wire load estimate
Cw_divider_n divider_n gnd 5f    $ wire load estimate
Xdivider_follower_p vcc divider_p ckdp gnd npn13G2 Nx=1 selft={hbt_selft}
Xdivider_follower_n vcc divider_n ckdn gnd npn13G2 Nx=1 selft={hbt_selft}
Xdivider_pull_p ckdp line_clock divider_pull_ep gnd npn13G2 Nx=1 selft={hbt_selft}    $ 0.75 mA, one divider input
Xrdivider_pull_p divider_pull_ep gnd gnd rppd w=1.5u l=1u
Xdivider_pull_n ckdn line_clock divider_pull_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xrdivider_pull_n divider_pull_en gnd gnd rppd w=1.5u l=1u
Cw_ckdp ckdp gnd 10f    $ wire load estimate, 50 um to the divider
Cw_ckdn ckdn gnd 10f    $ wire load estimate
* The spurs' routes to the slicers are estimated in rx_afe.
.ends clk_buf
