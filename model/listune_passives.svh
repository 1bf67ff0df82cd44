// listune designed passives

// Coils, each with a series resistance of omega*L/Q at 2.44 GHz
localparam real L_SECONDARY = 5.6e-9;
localparam real L_PRIMARY = 4.0e-9;
localparam real K_COUPLING = 0.6;
localparam real L_DEGENERATION = 0.6e-9;
localparam real L_LOAD = 3.0e-9;
localparam real Q_COIL = 10.0;

// Capacitors at 1.5 fF/um2: the DC block is 44 um square and the tap 25.6 um square
localparam real C_BLOCK = 2.904e-12;
localparam real C_TAP = 0.983e-12;

// Winding capacitance at each end of the transformer, pad and ESD load (estimated)
localparam real C_WINDING = 25e-15;
localparam real C_PAD = 100e-15;

// Source and load
localparam real R_PORT = 50.0;
