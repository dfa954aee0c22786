* maypole-ref start-up

.subckt bgr_startup vdd vss vgp vx va run

* ALWAYS-ON BIAS
* gates at ground, 8 x 0.5/10 in series: about 0.3 uA at tt and under 1 uA at ff, 3.6 V, -40 C;
* the only current left once the core runs
XML1 ts vss l1 vdd sg13_hv_pmos w=0.5u l=10u
XML2 l1 vss l2 vdd sg13_hv_pmos w=0.5u l=10u
XML3 l2 vss l3 vdd sg13_hv_pmos w=0.5u l=10u
XML4 l3 vss l4 vdd sg13_hv_pmos w=0.5u l=10u
XML5 l4 vss l5 vdd sg13_hv_pmos w=0.5u l=10u
XML6 l5 vss l6 vdd sg13_hv_pmos w=0.5u l=10u
XML7 l6 vss l7 vdd sg13_hv_pmos w=0.5u l=10u
XML8 l7 vss vdd vdd sg13_hv_pmos w=0.5u l=10u
XMK1 nd vss k1 vdd sg13_hv_pmos w=0.5u l=10u
XMK2 k1 vss k2 vdd sg13_hv_pmos w=0.5u l=10u
XMK3 k2 vss k3 vdd sg13_hv_pmos w=0.5u l=10u
XMK4 k3 vss k4 vdd sg13_hv_pmos w=0.5u l=10u
XMK5 k4 vss k5 vdd sg13_hv_pmos w=0.5u l=10u
XMK6 k5 vss k6 vdd sg13_hv_pmos w=0.5u l=10u
XMK7 k6 vss k7 vdd sg13_hv_pmos w=0.5u l=10u
XMK8 k7 vss vdd vdd sg13_hv_pmos w=0.5u l=10u
XMND nd nd vss vss sg13_hv_nmos w=2u l=4u

* NPN CONDUCTION SENSE
* vx - va is I_Q1 R2 less a tenth of the branch current times R2: -0.07 V while the npn are off
* and 0.16 to 0.4 V in operation. The 8:1 pair runs in weak inversion, so en stays high until
* vx - va passes n VT ln 8, about 60 mV at -40 C and 100 mV at 125 C; va sees a gate only.
XMSA na va ts vdd sg13_hv_pmos w=5u l=1u
XMSB en vx ts vdd sg13_hv_pmos w=40u l=1u
XMNA na na vss vss sg13_hv_nmos w=2u l=4u
XMNB en na vss vss sg13_hv_nmos w=2u l=4u

* LIMITED PULL-DOWN
* twelve times the leak current. At four times, vgp fell at only 0.1 V/us (ss, 27 C) and the
* start-up took 22.5 us; at twelve it takes 10 to 16 us over the corners. The OTA's pull-up is
* held off meanwhile, so the pull-down need not be larger than what the OTA can source.
XMSW vgp en pd vss sg13_hv_nmos w=4u l=1u
XMPD pd nd vss vss sg13_hv_nmos w=24u l=4u

* OTA HOLD
* run is low while the pull-down is on and holds the core OTA's output stage off, so that no
* offset of the OTA can source current against the pull-down; both let go on the same edge.
* Long devices keep the crossing current small while en sits between the rails.
XMIP run en vdd vdd sg13_hv_pmos w=0.5u l=4u
XMIN run en vss vss sg13_hv_nmos w=0.5u l=4u
.ends bgr_startup
