* =============================================================================
* gate.sp: latch-based clock gate with asynchronous park
* =============================================================================

.subckt gate clk en park out vdd vss cw=0.15f

* -----------------------------------------------------------------------------
* Control input buffers
* -----------------------------------------------------------------------------
Nenpa enn en vdd vdd pmos_lvt l=20n nfin=1      $ kit-sized buffer
Nenna enn en vss vss nmos_lvt l=20n nfin=1      $ kit-sized buffer
Nenpb eni enn vdd vdd pmos_lvt l=20n nfin=1     $ kit-sized buffer
Nennb eni enn vss vss nmos_lvt l=20n nfin=1     $ kit-sized buffer
Npkpa parkn park vdd vdd pmos_lvt l=20n nfin=1  $ kit-sized buffer
Npkna parkn park vss vss nmos_lvt l=20n nfin=1  $ kit-sized buffer
Npkpb parki parkn vdd vdd pmos_lvt l=20n nfin=2 $ drives the park inverter
Npknb parki parkn vss vss nmos_lvt l=20n nfin=2 $ drives the park inverter
Npkpc parkb parki vdd vdd pmos_lvt l=20n nfin=4 $ fans out to latch and output gate
Npknc parkb parki vss vss nmos_lvt l=20n nfin=4 $ fans out to latch and output gate

* -----------------------------------------------------------------------------
* Clock buffers
* -----------------------------------------------------------------------------
Nckpa clkb clk vdd vdd pmos_lvt l=20n nfin=2    $ light load on the converter
Nckna clkb clk vss vss nmos_lvt l=20n nfin=2    $ light load on the converter
Nckpb clkd clkb vdd vdd pmos_lvt l=20n nfin=4   $ drives latch and output gate
Ncknb clkd clkb vss vss nmos_lvt l=20n nfin=4   $ drives latch and output gate

* -----------------------------------------------------------------------------
* Enable latch, transparent while clk is low
* -----------------------------------------------------------------------------
* Park clears the stored enable as well as the output, so releasing park in
* the middle of a clock pulse cannot start a runt.
Nlip eni clkd held vdd pmos_lvt l=20n nfin=1    $ input switch, on while clk low
Nlin eni clkb held vss nmos_lvt l=20n nfin=1    $ input switch, on while clk low
Nlap heldn held vdd vdd pmos_lvt l=20n nfin=1   $ enable and park nand
Nlbp heldn parkb vdd vdd pmos_lvt l=20n nfin=1  $ enable and park nand
Nlan heldn held lst vss nmos_lvt l=20n nfin=2   $ enable and park nand
Nlbn lst parkb vss vss nmos_lvt l=20n nfin=2    $ enable and park nand
Nlqp gated heldn vdd vdd pmos_lvt l=20n nfin=2  $ drives the output gate
Nlqn gated heldn vss vss nmos_lvt l=20n nfin=2  $ drives the output gate
Nlfp gated clkb held vdd pmos_lvt l=20n nfin=1  $ feedback switch, on while clk high
Nlfn gated clkd held vss nmos_lvt l=20n nfin=1  $ feedback switch, on while clk high

* -----------------------------------------------------------------------------
* Output gate and driver
* -----------------------------------------------------------------------------
Ngpa outn clkd vdd vdd pmos_lvt l=20n nfin=3    $ nand3 pull-up
Ngpb outn gated vdd vdd pmos_lvt l=20n nfin=3   $ nand3 pull-up
Ngpc outn parkb vdd vdd pmos_lvt l=20n nfin=3   $ nand3 pull-up
Ngna outn clkd gst1 vss nmos_lvt l=20n nfin=6   $ nand3 stack, clock on top
Ngnb gst1 gated gst2 vss nmos_lvt l=20n nfin=6  $ nand3 stack
Ngnc gst2 parkb vss vss nmos_lvt l=20n nfin=6   $ nand3 stack
Nd1p drva outn vdd vdd pmos_lvt l=20n nfin=6    $ taper by about 3
Nd1n drva outn vss vss nmos_lvt l=20n nfin=4    $ taper by about 3
Nd2p drvb drva vdd vdd pmos_lvt l=20n nfin=16   $ taper by about 3
Nd2n drvb drva vss vss nmos_lvt l=20n nfin=10   $ taper by about 3
Nop out drvb vdd vdd pmos_lvt l=20n nfin=40     $ 15 ps edge into 10 fF at ss
Non out drvb vss vss nmos_lvt l=20n nfin=26     $ 15 ps edge into 10 fF at ss

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------
cclk   clk   vss {cw}
cen    en    vss {cw}
cpark  park  vss {cw}
cout   out   vss {cw}
cenn   enn   vss {cw}
ceni   eni   vss {cw}
cparkn parkn vss {cw}
cparki parki vss {cw}
cparkb parkb vss {cw}
cclkb  clkb  vss {cw}
cclkd  clkd  vss {cw}
cheld  held  vss {cw}
cheldn heldn vss {cw}
clst   lst   vss {cw}
cgated gated vss {cw}
coutn  outn  vss {cw}
cgst1  gst1  vss {cw}
cgst2  gst2  vss {cw}
cdrva  drva  vss {cw}
cdrvb  drvb  vss {cw}

.ends gate
