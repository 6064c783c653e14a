.subckt jh_bootsw in out en vdd vss w=10u
xcore in out in out en vdd vss jh_bootcore w={w}
.ends jh_bootsw
