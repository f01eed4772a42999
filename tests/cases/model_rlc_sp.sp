s-parameters of a series rlc at port 1 and a one-way transconductance to port 2
* rlc resonates at 2.65 GHz (20 ohm, 2 nH, 1.8 pF), and gm makes s21 differ from s12
Vport1 a 0 dc 0 ac 1 portnum 1 z0 50
Vport2 b 0 dc 0 ac 0 portnum 2 z0 50
Rseries a m1 20
Lseries m1 m2 2n
Cseries m2 0 1.8p
Rcouple a b 100
Gforward b 0 a 0 30m
Rload b 0 200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 401 1e9 5e9
wrdata s.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
