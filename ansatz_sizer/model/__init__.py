"""Behavioural model of the modulator loop"""
