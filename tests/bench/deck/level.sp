* @K@: @OUT@ before and after each edge
meas tran @K@_@N@x0 FIND v(@NODE@) AT=@T1@
meas tran @K@_@N@x1 FIND v(@NODE@) AT=@T2@
meas tran @K@_@N@x2 FIND v(@NODE@) AT=@TEND@
