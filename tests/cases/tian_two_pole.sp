two-pole loop broken by a Tian probe

* FIRST STAGE, INVERTING
g1 n1 0 fb 0 1m
r1 n1 0 100k
c1 n1 0 10p

* SECOND STAGE
g2 0 x n1 0 2m
r2 x 0 10k
c2 x 0 0.2p

* PROBE AT THE OUTPUT
vprobe x y dc 0 ac 1
iprobe 0 x dc 0 ac 0

* FEEDBACK DIVIDER
rf1 y fb 10k
rf2 fb 0 10k

.control
set num_threads=1
ac dec 20 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1k 10g
wrdata tian.txt ac1.v(x) ac1.i(vprobe) ac2.v(x) ac2.i(vprobe)
.endc

.end
