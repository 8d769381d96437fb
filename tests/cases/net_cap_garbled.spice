* written case for layout/net_capacitance.py: a capacitor without a value
.subckt case a b
Cw0 a b
.ends
