gds read build/layout/saar_sense.gds
if {[lsearch [cellname list allcells] saar_sense] < 0} {
    puts "saar_sense is not in build/layout/saar_sense.gds"
    exit 1
}
load saar_sense
select top cell
port makeall
lef write build/layout/saar_sense.lef -hide
quit -noprompt
