.include ../models/inductor.spice

.subckt hybrid in_p in_n i_p i_n q_p q_n vtest vss
* lowpass and highpass arms from one node, sized against the reference tap and two gilbert
* lo inputs rather than a matched port: the lo voltage, not its power, sets the conversion

* input node
xci in_p in_n cap_cmim w=3.9u l=3.9u

* lagging arm
xlip in_p i_p spiral l=365p q=15
xlin in_n i_n spiral l=365p q=15

* leading arm
xcqp in_p q_p cap_cmim w=15.3u l=15.3u
xcqn in_n q_n cap_cmim w=15.3u l=15.3u
xlqp q_p vtest spiral l=450p q=15
xlqn q_n vtest spiral l=450p q=15

* terminations, unequal to balance the two arms
xrip i_p vtest vss rppd w=2u l=1.0u
xrin i_n vtest vss rppd w=2u l=1.0u
xrqp q_p vtest vss rppd w=2u l=2.0u
xrqn q_n vtest vss rppd w=2u l=2.0u

* wire
cw1 in_p vss 3f
cw2 in_n vss 3f
cw3 i_p vss 5f
cw4 i_n vss 5f
cw5 q_p vss 3f
cw6 q_n vss 3f
.ends hybrid
