* Voltage plan of the channel (doc/voltage_plan.md)
.param vc=0.7 vb=0.5 vr=0.6
