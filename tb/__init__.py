"""Testbenches of the start-up logic"""
