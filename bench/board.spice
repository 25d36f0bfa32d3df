* board parts around the amplifier: input and output DC blocks, bias tees, range drive
* values are the ones the datasheet recommends (1 nF in, 10 nF out, 1 uH / 1 ohm chokes)

.subckt board_in srcp srcn inp inn
cblock_p srcp inp 1n
cblock_n srcn inn 1n
.ends board_in

.subckt board_out outp outn loadp loadn vdd
lchoke_p vdd choke_p 1u
rchoke_p choke_p outp 1
lchoke_n vdd choke_n 1u
rchoke_n choke_n outn 1
cblock_p outp loadp 10n
cblock_n outn loadn 10n
.ends board_out

* range pin driven through 1 kohm, with 2 pF of pad and board
.subckt board_range level range
rsource level range 1k
cpin range 0 2p
.ends board_range

* range pin from a driver that can release it, 1 kohm when driving and open otherwise
.subckt board_range_released level enable range
sdriver level driven enable 0 driver_switch
rsource driven range 1k
cpin range 0 2p
.model driver_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13
.ends board_range_released
