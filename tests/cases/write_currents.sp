* Pass-gate and pull-up currents and the storage node's load during a write

* The devices of bitcell8t at the sizes of build/spice/bitcell8t.spice. One
* pass gate pulls Q towards a write bitline at 0 with WWL at VDD, and the
* pull-up holds Q with QB at 0. The other pass gate raises QB from WBLB at
* VDD. The trip point is the input at which the
* inverter that Q drives has its output equal to its input. The load of Q is
* taken in the extracted cell from a small-signal source on Q with QB held at
* 0, at the middle of the swing from VDD to the trip point.
.param qbias=0.9
.param gate=1.2
.csparam supply={vdd}
.csparam frequency=10meg

Vdd vdd 0 {vdd}

* pass gate and pull-up, each drain on Q through its own sense source
Vq q 0 {vdd}
Vgate gate 0 {gate}
Vpass q pass_drain 0
Xpass pass_drain gate 0 0 sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 nf=1
Vpull q pull_drain 0
Xpull pull_drain 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1

* the other pass gate, which raises QB from WBLB at VDD
Vqb qb 0 0
Vraise raise_source qb 0
Xraise vdd vdd raise_source 0 sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 nf=1

* inverter that Q drives
Vin in 0 0
Xinverter_p out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
Xinverter_n out in 0 0 sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 nf=1

* extracted cell for the load of Q, word line on, WBL at 0, WBLB at VDD
Vnode node 0 dc {qbias} ac 1
Vnodeb nodeb 0 0
Xcell vdd 0 vdd 0 vdd node nodeb vdd 0 bitcell8t

.control
* vectors made before the first analysis stay visible after every later one
let omega = 2 * 3.14159265 * frequency
let top = supply + 1m
let trip = 0
let half_trip = 0
let middle = 0
let current = 0

* trip point of the inverter
dc Vin 0 $&top 1m
meas dc trip_point when v(out)=v(in)
let trip = trip_point
echo "trip_v = $&trip"
let half_trip = trip / 2
let middle = (supply + trip) / 2

* currents on Q at VDD, the middle of the swing and the trip point, and of
* the pull-up at the points where the other pull-up raises QB
dc Vq 0 $&top 1m
let pass = i(Vpass) * 1e6
let pull = -i(Vpull) * 1e6
meas dc pass_top find pass at=$&supply
meas dc pull_top find pull at=$&supply
meas dc pass_middle find pass at=$&middle
meas dc pull_middle find pull at=$&middle
meas dc pass_trip find pass at=$&trip
meas dc pull_trip find pull at=$&trip
meas dc pull_bottom find pull at=0
meas dc pull_half find pull at=$&half_trip
echo "pass_top_ua = $&pass_top"
echo "pull_top_ua = $&pull_top"
echo "pass_middle_ua = $&pass_middle"
echo "pull_middle_ua = $&pull_middle"
echo "pass_trip_ua = $&pass_trip"
echo "pull_trip_ua = $&pull_trip"
echo "pull_bottom_ua = $&pull_bottom"
echo "pull_half_ua = $&pull_half"

* current that raises QB from 0, half the trip point and the trip point
dc Vqb 0 $&top 1m
let raise = i(Vraise) * 1e6
meas dc raise_bottom find raise at=0
meas dc raise_half find raise at=$&half_trip
meas dc raise_trip find raise at=$&trip
echo "raise_bottom_ua = $&raise_bottom"
echo "raise_half_ua = $&raise_half"
echo "raise_trip_ua = $&raise_trip"

* mean current of the pass gate over a word-line edge, as a fraction of its
* current with WWL at VDD, with Q at the middle of the swing
alter Vq dc = $&middle
dc Vgate 0 $&top 1m
let current = i(Vpass)
let edge_fraction = mean(current) / current[length(current) - 1]
echo "edge_fraction = $&edge_fraction"

* load of Q at the middle of the swing
alterparam qbias = $&middle
reset
ac lin 1 $&frequency $&frequency
let node_ff = abs(imag(i(Vnode))) / omega * 1e15
echo "node_ff = $&node_ff"
.endc
.end
