# LEF of the drawn driver: labels in the top cell become pins, everything else one OBS a layer
gds readonly true
gds read build/gds/rld_driver.gds
load rld_driver
select top cell
port makeall
lef write build/lef/rld_driver.lef -hide
quit -noprompt
