* Stated supply network

* bond wire from the supply source to the IP's vdd pin
.subckt supply_network source pin
Lbond source wire 1n
Rbond wire pin 0.5
.ends supply_network
