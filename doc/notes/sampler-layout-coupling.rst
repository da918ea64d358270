Sampler layout track coupling
=============================

The first routing of the sampler layout joined the two metal3 tracks of every net at the left
end of the cell, so each track ran from that end to its furthest device. holdmidp, the node
between xholdpn and xholdpr, then ran beside the boosted nets over most of the positive side
and picked up 5.7 fF from gp, 5.0 fF from casp, 4.3 fF from ctopp and 4.1 fF from cbotp,
against 4.5 fF to vssa. Its only driver is the 0.42/0.3 um xholdpr, so the gate edges pulled
it to -0.53 V and the stress ratio at tt rose to 1.295 x vdd on xholdpr
(build/run_layout/tt_ext).

Each net that needs tracks on both sides of the row is now joined in the free gap between
groups nearest its devices, and xholdpr is turned so that holdmid leaves both of its devices
downwards and needs one short track. holdmidp now couples less than 1 fF to any switching
net, and at tt the stress ratio fell to 1.019 x vdd, set by the reference switch
(build/run_layout/tt_ext2).

The same coupling, smaller, remained on holdp and holdn, which only the weak xholdpp drives
while ph1d falls. With 2.6 fF from cbotp, 2.1 fF from ctopp and 0.9 fF from casp, holdp
fell to -46 mV at ss_cold (1.027 x vdd on xholdpp, build/run_layout/signoff_sampler_cboot),
where the schematic stays above -8 mV. The hold capacitor now sits between the substrate
nfets and the boost capacitor, so the boost capacitor's plates are further from holdp, and
the hold nets keep an empty track level on either side. The coupling from the boosted nets
fell to about 3.9 fF (holdp) and 4.1 fF (holdn), and holdp stays above -34 mV at ss_cold
(build/run_layout/quiet_ss_cold).
