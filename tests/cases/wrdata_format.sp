wrdata format check on an RC low-pass
v1 in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 100u 200u)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
ac dec 5 1k 100meg
wrdata ngspice_ac.txt v(out)
tran 20n 12u 0 20n
set wr_vecnames
wrdata ngspice_tran.txt v(out)
.endc
.end
