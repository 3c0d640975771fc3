* hand-written test case: square-law devices of known threshold and transconductance
.model n1 nmos level=1 vto=0.45 kp=200u
.model p1 pmos level=1 vto=-0.40 kp=80u
.model n_off nmos level=1 vto=2.0 kp=200u
