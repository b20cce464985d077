"""Read-path model of the flowsense macro"""
