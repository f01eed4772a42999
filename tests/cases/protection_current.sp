protection current method on two leaks of opposite sign
.subckt leak top bottom
Rleak top bottom 1meg
.ends leak
Vhigh high 0 1.2
Vlow low 0 0.6
Xforward high 0 leak
Xreverse low high leak
.probe i(xforward,1) i(xforward,2) i(xreverse,1) i(xreverse,2)
.control
set num_threads=1
tran 1n 100n
set protection_pins = ( xforward:top xforward:bottom xreverse:top xreverse:bottom )
let protection_from = 10n
let protection_to = 90n
.endc
.include $ROOT/benches/methods/protection_current.inc
.control
let iprot_ua = protection_sum*1e6
echo "iprot_ua = $&iprot_ua"
.endc
.end
