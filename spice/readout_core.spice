.subckt readout_core VDDA VSS VCM M E IR IA IM IE DIP DIN TAIL
+ RPN RQN RDN ALN ADN MLN MDN ELN EDN QM QE QEN PV PVN NV NVN NQ NQN RST QC

* COMPARATOR INPUT PAIR
* gate P is the positive input, INN the switched negative input
XPAIRP DIP P TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt for headroom at VCM 0.75 V hot
XPAIRN DIN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as XPAIRP

* SPLIT CAPACITOR
* Two 1.25 pF halves with their plates reversed, so P and Q carry equal bottom-plate loads.
XCAPA P Q sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ top plate P
XCAPB Q P sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ top plate Q

* RAMP CURRENT STEERING
* The switches sit in series with a cascoded source, so only their charge matters: minimum size.
XRP IR RPN P VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum charge on P
XRQ IR RQN Q VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum charge on Q
XRD IR RDN VSS VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ dump, holds IR near one Vsg

* LEG SOURCE STEERING
XAL IA ALN VCM VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ in series with a cascode
XAD IA ADN VSS VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ dump, minimum like the leg switch
XML IM MLN M VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ in series with a cascode
XMD IM MDN VSS VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ dump, minimum
XEL IE ELN E VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ in series with a cascode
XED IE EDN VSS VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ dump, minimum

* FLOOR SWITCHES
* M sits below 0.25 V, so an NMOS alone has 1.4 V of drive.
XQM Q QM M VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ under 0.085 % of the Vbe swing at ff, 125 C, 1.62 V
* E reaches 0.86 V at ss, -40 C, 1.62 V. The PMOS adds no measurable conductance at any
* corner, so the width of the lvt NMOS alone sets the drop.
* Q floats when the switch opens, so nearly all of the channel charge goes to E, and
* only E has half-size dummies. A dummy on Q would take back charge that grows with
* VDD, while the charge left on Q does not.
XQEN Q QE E VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 as=13.92 ad=13.92 ps=96.58 pd=96.58 $ Ron under 0.085 % of 4*dVbe at ss cold, R and C low
XQEP Q QEN E VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ kept because XCQC is sized with its charge in place
XQENDE E QEN E VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ dummy, half of XQEN
XQEPDE E QE E VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ dummy, half of XQEP

* FLIP CHARGE CANCEL
* The floor switch leaves a charge on Q when it opens that does not move with VDD.
* QC steps from VSS to a bias-set level once P is on VCM in a PTAT D phase, and
* puts back the same charge from a capacitor, whatever VDD is.
XCQC Q QC sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 38 fF, scaled with the width of XQEN

* PLATE BALANCE
* XCPB balances XCQC and INN on Q to AC ground, so the comparator offset cancels
* over a pair.
XCPB P VSS sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8 $ 98 fF with its edge, bottom plate on VSS

* PLATE P TO VCM
* Its drop during D is constant and does not enter the swing, and P moves only a few mV
* when it closes, so minimum devices settle it well inside the flip.
XPVN P PV VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, leaves P little charge when it opens
XPVP P PVN VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ carries VCM near 1 V cold

* COMPARATOR NEGATIVE INPUT
* Gate load only, so minimum transmission gates.
XNVN INN NV VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, least charge on INN
XNVP INN NVN VCM VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ carries VCM near 1 V cold
XNQN INN NQ Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, least load on Q
XNQP INN NQN Q VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ covers Q near VCM

* HOLD RESET
XRSTP P RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, clears P in hold
XRSTQ Q RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, clears Q in hold
.ends readout_core
