a stand-in for a netlist of the report.json tests
