Alchron coarse cell delay against starve current
* ---------------------------------------------------------------------------
* cell_current.sp    coarse cell delay against starve current
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Bench timing
* ---------------------------------------------------------------------------

.param edge     = 30p
.param launch   = 1n
.param width    = 3n

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

vdd        vdd     0  {vdd}
vbench     vbench  0  {vdd}

.include "$ROOT/benches/bench_inverter.spice"

* One chain position: the cell, its tap buffer, the mux leaf and the wire
.subckt cell_stage a y vbp vbn vdd vss
xcell  a    y    vbp vbn vdd vss  coarse_cell
xtap   y    tap  vdd vss          tap_buffer
cmux   tap  vss  5f
cwire  y    vss  2f
.ends cell_stage

vlaunch    launch_source 0  pulse({vdd} 0 {launch} {edge} {edge} {width} {4*width})

* ---------------------------------------------------------------------------
* Starved chains
* ---------------------------------------------------------------------------

* Each chain has its own mirror, fed as the DAC would feed it. Cell b is
* measured; cell a shapes its input and cell c loads its output.

* Chain 0: master current of code 0
imaster0  sink0  0  40u
rmaster0  sink0  0  1meg
vmeter0   vbp0   sink0  0
xmirror0  vbp0 vbn0 vdd 0  starve_mirror
xdrive0a  launch_source drive0b  vbench 0  bench_inverter
xdrive0b  drive0b     drive0   vdd    0  bench_inverter
xstage0a  drive0  s0a  vbp0 vbn0 vdd 0  cell_stage
xstage0b  s0a     s0b  vbp0 vbn0 vdd 0  cell_stage
xstage0c  s0b     s0c  vbp0 vbn0 vdd 0  cell_stage
xend0     s0c            vbp0 vbn0 vdd 0  coarse_load

* Chain 1: master current of code 8
imaster1  sink1  0  50u
rmaster1  sink1  0  1meg
vmeter1   vbp1   sink1  0
xmirror1  vbp1 vbn1 vdd 0  starve_mirror
xdrive1a  launch_source drive1b  vbench 0  bench_inverter
xdrive1b  drive1b     drive1   vdd    0  bench_inverter
xstage1a  drive1  s1a  vbp1 vbn1 vdd 0  cell_stage
xstage1b  s1a     s1b  vbp1 vbn1 vdd 0  cell_stage
xstage1c  s1b     s1c  vbp1 vbn1 vdd 0  cell_stage
xend1     s1c            vbp1 vbn1 vdd 0  coarse_load

* Chain 2: master current of code 16
imaster2  sink2  0  60u
rmaster2  sink2  0  1meg
vmeter2   vbp2   sink2  0
xmirror2  vbp2 vbn2 vdd 0  starve_mirror
xdrive2a  launch_source drive2b  vbench 0  bench_inverter
xdrive2b  drive2b     drive2   vdd    0  bench_inverter
xstage2a  drive2  s2a  vbp2 vbn2 vdd 0  cell_stage
xstage2b  s2a     s2b  vbp2 vbn2 vdd 0  cell_stage
xstage2c  s2b     s2c  vbp2 vbn2 vdd 0  cell_stage
xend2     s2c            vbp2 vbn2 vdd 0  coarse_load

* Chain 3: master current of code 24
imaster3  sink3  0  70u
rmaster3  sink3  0  1meg
vmeter3   vbp3   sink3  0
xmirror3  vbp3 vbn3 vdd 0  starve_mirror
xdrive3a  launch_source drive3b  vbench 0  bench_inverter
xdrive3b  drive3b     drive3   vdd    0  bench_inverter
xstage3a  drive3  s3a  vbp3 vbn3 vdd 0  cell_stage
xstage3b  s3a     s3b  vbp3 vbn3 vdd 0  cell_stage
xstage3c  s3b     s3c  vbp3 vbn3 vdd 0  cell_stage
xend3     s3c            vbp3 vbn3 vdd 0  coarse_load

* Chain 4: master current of code 32
imaster4  sink4  0  80u
rmaster4  sink4  0  1meg
vmeter4   vbp4   sink4  0
xmirror4  vbp4 vbn4 vdd 0  starve_mirror
xdrive4a  launch_source drive4b  vbench 0  bench_inverter
xdrive4b  drive4b     drive4   vdd    0  bench_inverter
xstage4a  drive4  s4a  vbp4 vbn4 vdd 0  cell_stage
xstage4b  s4a     s4b  vbp4 vbn4 vdd 0  cell_stage
xstage4c  s4b     s4c  vbp4 vbn4 vdd 0  cell_stage
xend4     s4c            vbp4 vbn4 vdd 0  coarse_load

* Chain 5: master current of code 40
imaster5  sink5  0  90u
rmaster5  sink5  0  1meg
vmeter5   vbp5   sink5  0
xmirror5  vbp5 vbn5 vdd 0  starve_mirror
xdrive5a  launch_source drive5b  vbench 0  bench_inverter
xdrive5b  drive5b     drive5   vdd    0  bench_inverter
xstage5a  drive5  s5a  vbp5 vbn5 vdd 0  cell_stage
xstage5b  s5a     s5b  vbp5 vbn5 vdd 0  cell_stage
xstage5c  s5b     s5c  vbp5 vbn5 vdd 0  cell_stage
xend5     s5c            vbp5 vbn5 vdd 0  coarse_load

* Chain 6: master current of code 48
imaster6  sink6  0  100u
rmaster6  sink6  0  1meg
vmeter6   vbp6   sink6  0
xmirror6  vbp6 vbn6 vdd 0  starve_mirror
xdrive6a  launch_source drive6b  vbench 0  bench_inverter
xdrive6b  drive6b     drive6   vdd    0  bench_inverter
xstage6a  drive6  s6a  vbp6 vbn6 vdd 0  cell_stage
xstage6b  s6a     s6b  vbp6 vbn6 vdd 0  cell_stage
xstage6c  s6b     s6c  vbp6 vbn6 vdd 0  cell_stage
xend6     s6c            vbp6 vbn6 vdd 0  coarse_load

* Chain 7: master current of code 56
imaster7  sink7  0  110u
rmaster7  sink7  0  1meg
vmeter7   vbp7   sink7  0
xmirror7  vbp7 vbn7 vdd 0  starve_mirror
xdrive7a  launch_source drive7b  vbench 0  bench_inverter
xdrive7b  drive7b     drive7   vdd    0  bench_inverter
xstage7a  drive7  s7a  vbp7 vbn7 vdd 0  cell_stage
xstage7b  s7a     s7b  vbp7 vbn7 vdd 0  cell_stage
xstage7c  s7b     s7c  vbp7 vbn7 vdd 0  cell_stage
xend7     s7c            vbp7 vbn7 vdd 0  coarse_load

* Chain 8: master current of code 63
imaster8  sink8  0  118.75u
rmaster8  sink8  0  1meg
vmeter8   vbp8   sink8  0
xmirror8  vbp8 vbn8 vdd 0  starve_mirror
xdrive8a  launch_source drive8b  vbench 0  bench_inverter
xdrive8b  drive8b     drive8   vdd    0  bench_inverter
xstage8a  drive8  s8a  vbp8 vbn8 vdd 0  cell_stage
xstage8b  s8a     s8b  vbp8 vbn8 vdd 0  cell_stage
xstage8c  s8b     s8c  vbp8 vbn8 vdd 0  cell_stage
xend8     s8c            vbp8 vbn8 vdd 0  coarse_load

* ---------------------------------------------------------------------------
* Unstarved chain
* ---------------------------------------------------------------------------

xdriveua   launch_source driveub  vbench 0  bench_inverter
xdriveub   driveub       driveu   vdd    0  bench_inverter
xstageua   driveu  sua  0 vdd vdd 0  cell_stage
xstageub   sua     sub  0 vdd vdd 0  cell_stage
xstageuc   sub     suc  0 vdd vdd 0  cell_stage
xendu      suc          0 vdd vdd 0  coarse_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vdd) i(vmeter0) v(s0a) v(s0b) i(vmeter1) v(s1a) v(s1b) i(vmeter2) v(s2a) v(s2b) i(vmeter3) v(s3a) v(s3b) i(vmeter4) v(s4a) v(s4b) i(vmeter5) v(s5a) v(s5b) i(vmeter6) v(s6a) v(s6b) i(vmeter7) v(s7a) v(s7b) i(vmeter8) v(s8a) v(s8b) v(sua) v(sub)
tran 2p 7n
wrdata cell_current.txt v(vdd) i(vmeter0) v(s0a) v(s0b) i(vmeter1) v(s1a) v(s1b) i(vmeter2) v(s2a) v(s2b) i(vmeter3) v(s3a) v(s3b) i(vmeter4) v(s4a) v(s4b) i(vmeter5) v(s5a) v(s5b) i(vmeter6) v(s6a) v(s6b) i(vmeter7) v(s7a) v(s7b) i(vmeter8) v(s8a) v(s8b) v(sua) v(sub)
.endc

.end
