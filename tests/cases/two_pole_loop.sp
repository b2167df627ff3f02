two-pole loop for the phase margin measurement
* T = gm1 Z1 gm2 (Zo || Zload), with Z1 = r1 || c1, Zo = ro || co and Zload = rload || cload
.param gm1=100u r1=1meg c1=1.59155n gm2=1m ro=20k co=10p rload=5k cload=785.8p

* FIRST STAGE
g1 0 n1 b 0 {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}

* SECOND STAGE AND PROBE
g2 a 0 n1 0 {gm2}
ro a 0 {ro}
co a 0 {co}
vprobe a b dc 0 ac 1
iinject 0 a dc 0 ac 0

* LOAD
rload b 0 {rload}
cload b 0 {cload}

.control
set num_threads=1
ac dec 40 1 100meg
wrdata loop_voltage.txt v(a) v(b)
alter vprobe acmag=0
alter iinject acmag=1
ac dec 40 1 100meg
wrdata loop_current.txt i(vprobe)
.endc
.end
