name = "not_toml"
template = "base.sp
[[parameter]
name = wn
