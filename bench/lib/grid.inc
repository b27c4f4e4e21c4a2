* Arbrix DFT window grid, control lines for a testbench's .control section

* Place 100 time points a carrier period over 20 cycles from each time in the vector
* starts, through the fixture's grid source. Its breakpoints give the DFT an even grid
* while the rest of the run keeps the simulator's own steps.
let grid_points = 20*100 + 1
let grid_index = vector(2*grid_points*length(starts))
let grid_vertex = floor(grid_index/2)
let grid_window = floor(grid_vertex/grid_points)
let grid_step = grid_vertex - grid_window*grid_points
let grid_value = grid_index - 2*grid_vertex
* Index starts only when it holds more than one time, because ngspice refuses to index a scalar
if length(starts) eq 1
  let grid_start = 0*grid_index + starts
else
  let grid_start = 0*grid_index
  let grid_count = 0
  while grid_count < length(starts)
    let grid_start = grid_start + (grid_window eq grid_count)*starts[grid_count]
    let grid_count = grid_count + 1
  end
end
let grid_wave = (1 - grid_value)*(grid_start + grid_step/(2.44e9*100)) + grid_value*1e-3*(grid_step - 2*floor(grid_step/2))
alter @vgrid[pwl] = grid_wave
