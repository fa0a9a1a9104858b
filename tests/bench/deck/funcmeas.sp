.meas tran @K@_@N@s@I@ FIND v(@NODE@) AT=@AT@
