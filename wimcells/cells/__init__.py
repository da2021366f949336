"""Cells"""
