jerboa-phasor model block: Wilkinson combiner
.include @HEADER@
.include @NETLIST@

* Place ports 1 antenna (sum), 2 I and 3 Q
Xwilkinson sum sum_i sum_q 0 wilkinson
V1 sum 0 dc 0 ac 0 portnum 1 z0 50
V2 sum_i 0 dc 0 ac 0 portnum 2 z0 50
V3 sum_q 0 dc 0 ac 0 portnum 3 z0 50

.control
sp lin @POINTS@ @START@ @STOP@
echo "frequency $&frequency" > wilkinson.dat
foreach row 1 2 3
  foreach column 1 2 3
    let part = real(S_{$row}_{$column})
    echo "s{$row}{$column}_re $&part" >> wilkinson.dat
    let part = imag(S_{$row}_{$column})
    echo "s{$row}{$column}_im $&part" >> wilkinson.dat
  end
end
echo "wilkinson written"
.endc
.end
