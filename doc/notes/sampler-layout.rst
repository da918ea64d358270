Sampler layout
==============

The layout of quivra_sampler is one flat cell of 346 x 63 um, drawn by a gdstk script
(``make layout``) into build/gds/quivra_sampler.gds. Every device sits in one row, with the
positive side on the left, Cs1 and the top-plate switches in the middle, and the negative side
on the right in the same order. The schematic and the layout hold the same devices and sizes,
and only the boost capacitors were enlarged after extraction (see Sampler boost capacitor
after extraction).

Floorplan
---------

=========================================  ==========================================  ==================
Group (positive side, left to right)       Devices                                     Well and tie
=========================================  ==========================================  ==================
input switch                               xmainp, xbotp, xngap, xngbp                 isolated p-well on cbotp
gate pull-down cascode                     xcasp                                       isolated p-well on casp
boost pfets                                xchgp, xtopp, xngupp                        n-well on ctopp
hold delay pfet                            xholdpp                                     n-well on vdda
substrate nfets                            xdisp, xdropp, xholdpn, xholdpr, xoffp      substrate, vssa
hold and boost capacitors                  xholdcp (3 um), xcbootp (15.4 um)           MIM
=========================================  ==========================================  ==================

Each isolated p-well is the inside of a deep n-well, bounded by an n-well ring that is tied to
vdda and overlaps the deep n-well edge. A p-tap ties the well to its net. Every body tap runs
the height of the tallest device in its group, because the latch-up rules (LU.2, LU.2.1) want
every diffusion within 15 um of a tap. Every transistor is a single finger with 0.29 um of
source and drain diffusion, as the schematic's ad, as, pd and ps assume, so extraction gives
the same junction areas.

Cs1 is a row of six 27.4 um cap_mim_m3_1 units in the order dummy, P, N, N, P, dummy, so both
sides share one centroid and every unit has a neighbour on each side. The dummies have top and
bottom plate on vssa, and LVS drops them as shorted devices.

Routing
-------

Every terminal leaves its device on metal2, sources, gates, taps and bottom plates downwards
and drains and top plates upwards, to one metal3 track of its net below or above the row.
A track is only as long as its net needs, so the two sides share track length only on the
shared nets (vdda, vssa, ph1, ph1d, ph1d_b, vcmi). A net that has tracks on both sides of the
row is joined by a metal2 column in the free gap between groups nearest its devices. The
weakly driven hold nets (holdp, holdmidp) keep an empty track level on either side of their
own, away from the boosted nets. Every
net is labelled on its track, so the extracted netlist keeps the schematic's names for the
probes of the sampler bench and for the stress measurement. ph1_b is not used by the sampler
and is a labelled stub of metal3.

Extraction
----------

Magic extracts 871 fF of wiring capacitance and no resistance (quivra_sampler.wiring_fF in
build/run_layout/signoff_sampler_last). The boosted gate carries 24 fF (gp) and 30 fF (gn),
the boost capacitor top plate 47 fF (ctopp) and its bottom plate 79 fF (cbotp) with its
isolated well. Magic also reports about
57 fF between the plates of each 27.4 um unit as wiring, on top of the MIM device, so each side
of Cs1 simulates 115 fF (3.8%) larger than drawn. The integrator's capacitors, once drawn with
the same unit, will carry the same excess, which keeps the ratio.

Results
-------

``signoff run signoff/sampler.toml -j 2`` passes DRC (KLayout and Magic), LVS (38 devices,
13 ports), extraction, sampler_sfdr_extracted at the four corners and the layout fault, in
3 to 4.5 min on a shared machine (build/run_layout/signoff_sampler_last). With one core it
takes about 6.5 min.

=========  ==============================  ======================  ==========================
Corner     sampler_sfdr_extracted (dB)     stress_ratio (x vdd)    Set by
=========  ==============================  ======================  ==========================
tt         131.3                           1.017                   reference switch
ss_cold    120.9                           1.024                   xcasn, casn below vssa
ss_hot     99.4                            1.015                   xholdpp, holdp below vssa
ff_hot     115.4                           1.015                   xngbn, cbotn below vssa
=========  ==============================  ======================  ==========================

The limit is 76 dB, so the least margin is 23.4 dB at ss_hot. The sampler's own worst pair at
tt is 1.012 x vdd (xholdpp). The dips below vssa come from the boosted nets through device and
wiring capacitance. When ph1d rises, ngn falls and pulls cbotn, gn and casn down through the
gate overlap of xngbn and xtopn and through 2.7 fF (gn) and 1.6 fF (casn) of wiring. When ph1d
falls, ctopp, cbotp and casp fall together and pull holdp, which only the weak xholdpp drives
at that time, down through 3.9 fF of wiring and the gate overlap of xdisp. The schematic shows
the casn dip as well, at the first clock edge (1.026 x vdd on xcasn at ss_cold,
build/run_layout/sch_ss_cold).
