* one column's share of a supply network

* A supply reaches the columns through its pads, bond wires and on-chip rails, and every column
* shares them, so one column sees the network's resistance times the column count and 1/columns of
* its decoupling. SOURCE is the regulator, PIN the column's supply node.
.subckt supply_share SOURCE PIN params: rtotal=0.2 ctotal=10n columns=1024
R SOURCE PIN {rtotal*columns}
C PIN 0 {ctotal/columns}
.ends supply_share
