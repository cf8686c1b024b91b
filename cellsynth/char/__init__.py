"""Characterisation of DDPL cells: ngspice transients of the extracted netlist -> Liberty figures.

Method (the kit's own conventions, see shared/notes/kit-facts.md):
  * delay 50 % (input) to 50 % (output); transition 20-80 % of VDD, slew_derate_from_library 1;
  * the input edge is a linear ramp whose 20-80 % time is the table's input transition
    (0-100 % in transition/0.6);
  * internal energy per output edge = 1/2*VDD*(Q_VDD + Q_VSS) - 1/2*C_load*VDD^2, with the
    quiescent (leakage) current of the state before the edge and of the state after it
    subtracted before and after the output's 50 % crossing;
  * pin capacitance = charge drawn from the input's source over the edge / VDD (mean and range
    over the table);
  * leakage power = power drawn from VDD (and the input sources) at the operating point of each
    static state: precharge (clock and rails low) and end of evaluation (clock and rails high);
    cell_leakage_power is their mean.

Tables are 7x7 on the kit's own axes (cellsynth.char.grid reads them from the kit's Liberty
of each corner).  The cells are data (cells/ddpl.yaml, cellsynth.char.cells: clock, input pairs,
outputs, function; the evaluation networks from the schematic).  One transient per table point
holds one DDPL cycle per legal rail order (every input word with every order of the pairs: for
a buffer rail A first, then rail A_N first), both outputs evaluating and both precharging in
each, the rails falling after CK falls (the chain condition), and one more with the rails low
before CK falls (pin capacitances only).  Delays and transitions hold the slower order (max),
energies the mean of the orders.  The chain condition's rail fall (delay after CK, transition)
comes from a three-cell chain on the same CK (deck.chain_plan), one per input transition.  CK's
rise, and the rise of a rail that closes no network, switch no output: hidden power on the pin;
a CK fall precharges both rails and its window's energy is shared by the two precharge arcs.
"""
from .cells import ddpl_cell, names
from .netlist import Netlist, NetlistMissing, choose_netlist
from .run import characterise, characterise_all

__all__ = ["ddpl_cell", "names", "Netlist", "NetlistMissing", "choose_netlist",
           "characterise", "characterise_all"]
