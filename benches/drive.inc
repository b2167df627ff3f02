* LOGIC DRIVE
* Each logic output reaches the macro through a kit buffer on vccd, so the analog inputs see a
* real driver. The decks define the sources pd_in, code*_in and sel*_in.
xdrive_pd pd_in 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2
xdrive_code3 code3_in 0 0 vccd vccd code3 sky130_fd_sc_hd__buf_2
xdrive_code2 code2_in 0 0 vccd vccd code2 sky130_fd_sc_hd__buf_2
xdrive_code1 code1_in 0 0 vccd vccd code1 sky130_fd_sc_hd__buf_2
xdrive_code0 code0_in 0 0 vccd vccd code0 sky130_fd_sc_hd__buf_2
xdrive_sel2 sel2_in 0 0 vccd vccd sel2 sky130_fd_sc_hd__buf_2
xdrive_sel1 sel1_in 0 0 vccd vccd sel1 sky130_fd_sc_hd__buf_2
xdrive_sel0 sel0_in 0 0 vccd vccd sel0 sky130_fd_sc_hd__buf_2
