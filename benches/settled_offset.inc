* replica divider and coupling capacitor of a pulse bench, for the settled offset
wrdata divider.txt i(vsense_replica) v(replica_vdd) v(replica_out)
let sheet_value = v(sheet)[0]
echo "sheet=$&sheet_value" > divider_sheet.txt
let coupling = @ccouple[capacitance]
