# Stand-in row whose reference corner is not one of the row's
[[row]]
name = "standin_low_ss"
reference = "tt_25"
