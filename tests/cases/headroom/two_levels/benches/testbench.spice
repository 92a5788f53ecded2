* DEVICE UNDER TEST
XDUT vdd vss inp inn outp outn bias top
vvss vss 0 0
