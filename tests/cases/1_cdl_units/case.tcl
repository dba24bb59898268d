# CDL with an M card, a short device name and W/L carrying units.
level 1
check cdl
input bad.cdl
expect {FAIL 'MMN': W=0.75u is not a number in um without units}
