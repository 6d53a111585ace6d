* Test plates stepped by the bench, through kit buffers

.param plates=0 tplate=30u

vplate0 plate0_src 0 pulse(0 {vddd*(plates-2*floor(plates/2))} {tplate} 1n 1n 1 2)
xbplate0 plate0 plate0_src vddd 0 sg13g2_buf_1
vplate1 plate1_src 0 pulse(0 {vddd*(floor(plates/2)-2*floor(plates/4))} {tplate} 1n 1n 1 2)
xbplate1 plate1 plate1_src vddd 0 sg13g2_buf_1
vplate2 plate2_src 0 pulse(0 {vddd*floor(plates/4)} {tplate} 1n 1n 1 2)
xbplate2 plate2 plate2_src vddd 0 sg13g2_buf_1
