"""Testbenches of fcf_ctrl around the channel model"""
