.include ../models/inductor.spice

.subckt hybrid in_p in_n i_p i_n q_p q_n vtest vss
* lowpass and highpass l-sections from one node, each stepping up to twice its input
* resistance, so the lo inputs swing about 1.4 times the line end; the hybrid and the line
* termination together end the reference line in its own impedance
* spiral winding capacitance taken as 8 ff per nh

* lagging arm, with a shunt spiral that cancels most of the gilbert lo input and its route
xlip in_p i_p spiral l=566p q=15 cp=4.5f
xlin in_n i_n spiral l=566p q=15 cp=4.5f
xlsp i_p vtest spiral l=323p q=15 cp=2.6f
xlsn i_n vtest spiral l=323p q=15 cp=2.6f

* leading arm
xcqp in_p q_p cap_cmim w=2.91u l=2.91u
xcqn in_n q_n cap_cmim w=2.91u l=2.91u
xlqp q_p vtest spiral l=269p q=15 cp=2.2f
xlqn q_n vtest spiral l=269p q=15 cp=2.2f

* terminations, unequal to balance the two arms
xrip i_p vtest vss rppd w=1u l=4.3u
xrin i_n vtest vss rppd w=1u l=4.3u
xrqp q_p vtest vss rppd w=1u l=1.48u
xrqn q_n vtest vss rppd w=1u l=1.48u

* wire
cw1 in_p vss 3f
cw2 in_n vss 3f
cw3 i_p vss 3f
cw4 i_n vss 3f
cw5 q_p vss 3f
cw6 q_n vss 3f
.ends hybrid
