compose test: a d_cosim whose sim_args name the project's root, with capitals in the file name
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/Logic_Pair.vvp"]
.end
