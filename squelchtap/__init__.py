"""squelchtap-pulser measurement and netlist tools"""
