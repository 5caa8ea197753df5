gds readonly true
gds flatten true
gds read pad70.gds
load pad70
select top cell
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
