* @K@: @OUT@'s 20/50/80% crossings after each edge
meas tran @K@_@N@o20a WHEN v(@NODE@)=@V20@ TD=@T1@ CROSS=1
meas tran @K@_@N@o50a WHEN v(@NODE@)=@V50@ TD=@T1@ CROSS=1
meas tran @K@_@N@o80a WHEN v(@NODE@)=@V80@ TD=@T1@ CROSS=1
meas tran @K@_@N@o20b WHEN v(@NODE@)=@V20@ TD=@T2@ CROSS=1
meas tran @K@_@N@o50b WHEN v(@NODE@)=@V50@ TD=@T2@ CROSS=1
meas tran @K@_@N@o80b WHEN v(@NODE@)=@V80@ TD=@T2@ CROSS=1
