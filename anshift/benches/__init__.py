"""Simulation benches: characterisation and the specification's decks"""
