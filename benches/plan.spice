* Voltage plan of the channel, chosen in doc/voltage_plan.md
.param vc=0.70 vb=0.50 vr=0.58 vh=1.00
