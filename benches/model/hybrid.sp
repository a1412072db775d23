jerboa-phasor model block: hybrid with its isolated port loaded as in the channel
.include @HEADER@
.include @NETLIST@

* Load the isolated port as the channel does, ports 1 common, 2 thru (I), 3 coupled (Q)
Xhybrid com branch_i branch_q iso 0 hybrid
Xiso iso 0 0 rppd w=4u l=0.5u b=0 m=1
V1 com 0 dc 0 ac 0 portnum 1 z0 50
V2 branch_i 0 dc 0 ac 0 portnum 2 z0 50
V3 branch_q 0 dc 0 ac 0 portnum 3 z0 50

.control
sp lin @POINTS@ @START@ @STOP@
echo "frequency $&frequency" > hybrid.dat
foreach row 1 2 3
  foreach column 1 2 3
    let part = real(S_{$row}_{$column})
    echo "s{$row}{$column}_re $&part" >> hybrid.dat
    let part = imag(S_{$row}_{$column})
    echo "s{$row}{$column}_im $&part" >> hybrid.dat
  end
end
echo "hybrid written"
.endc
.end
